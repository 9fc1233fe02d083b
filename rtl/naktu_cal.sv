`timescale 1ns / 1ps

// Offset calibration for the naktu-ook receiver. Once en is synchronised and bias_ok has been seen
// for three cycles, run releases the limiter and c2c, and a 6-bit successive-approximation search
// nulls the offset through the trim DAC, one bit a cycle from the MSB, with data as the comparator.
// The result is then moved thr steps toward the data-low side and ready is raised. A low en resets
// everything at once and holds trim at mid-scale (32).
module naktu_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       data,
    input  logic [2:0] thr,
    output logic       run,
    output logic       ready,
    output logic       search,
    output logic [5:0] trim
);

  localparam logic [5:0] MIDSCALE = 6'd32;
  localparam logic [1:0] SETTLE_LAST = 2'd2;

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    STEP,
    DONE
  } state_t;

  // Clocks
  // A low en parks the synchronisers' clock high, so nothing toggles in power-down. The sequencer's
  // clock then passes the kit's latch-based gate, opened by the synchronised en and timed like a
  // flop. That gate would draw about 1.3 uA in power-down if it saw the free-running clk.
  logic       sync_clock;
  logic       clock;
  logic [1:0] enable_sync;
  logic [1:0] bias_sync;

  naktu_clock_park clock_park (
      .clk   (clk),
      .en    (en),
      .parked(sync_clock)
  );

  naktu_clock_gate clock_gate (
      .clk   (sync_clock),
      .enable(enable_sync[1]),
      .gated (clock)
  );

  // en and bias_ok synchronisers
  always_ff @(posedge sync_clock or negedge en)
    if (!en) begin
      enable_sync <= '0;
      bias_sync   <= '0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};
      bias_sync   <= {bias_sync[0], bias_ok};
    end

  // en clears the sequencer directly, because a runt from the gate at an en fall must meet flops
  // that are already in reset.
  logic reset_n;
  logic bias_seen;
  assign reset_n   = en & enable_sync[1];
  assign bias_seen = bias_sync[1];

  // Sequencer and SAR register
  // The code is kept with its MSB inverted, so every flop clears to zero and mid-scale needs no set
  // flop. data is sampled straight into the search without a synchroniser because the DAC and the
  // analog chain get exactly one cycle to settle. The flop then has most of a cycle to resolve.
  state_t     state;
  logic [1:0] settle;
  logic [2:0] bit_index;
  logic [5:0] code_stored;
  logic [5:0] code;
  logic [5:0] trial;
  logic [5:0] stepped;

  assign code = code_stored ^ MIDSCALE;
  assign trim = code;

  always_comb begin
    trial = code;
    if (data) trial[bit_index] = 1'b0;
    if (bit_index != 3'd0) trial[bit_index-1] = 1'b1;
  end

  assign stepped = (code > {3'd0, thr}) ? code - {3'd0, thr} : 6'd0;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state       <= WAIT;
      settle      <= '0;
      bit_index   <= 3'd5;
      code_stored <= '0;
      run         <= 1'b0;
      search      <= 1'b0;
      ready       <= 1'b0;
    end else if (!bias_seen) begin
      // Reference lost
      // Start over once bias_ok returns, so ready never stands without bias.
      state       <= WAIT;
      settle      <= '0;
      bit_index   <= 3'd5;
      code_stored <= '0;
      run         <= 1'b0;
      search      <= 1'b0;
      ready       <= 1'b0;
    end else begin
      case (state)
        WAIT:
        if (settle == SETTLE_LAST) begin
          state       <= SEARCH;
          run         <= 1'b1;
          search      <= 1'b1;
        end else begin
          settle <= settle + 2'd1;
        end

        SEARCH: begin
          code_stored <= trial ^ MIDSCALE;
          if (bit_index == 3'd0) state <= STEP;
          else bit_index <= bit_index - 3'd1;
        end

        STEP: begin
          code_stored <= stepped ^ MIDSCALE;
          search      <= 1'b0;
          state       <= DONE;
        end

        DONE: ready <= 1'b1;
      endcase
    end

endmodule

// clk forced high while en is low
module naktu_clock_park (
    input  logic clk,
    input  logic en,
    output logic parked
);

`ifdef SYNTHESIS
  logic en_n;

  sg13g2_inv_1 invert (
      .A(en),
      .Y(en_n)
  );

  // clk drives B, the inner PMOS, so the stack's middle node does not swing in power-down
  sg13g2_or2_1 park (
      .A(en_n),
      .B(clk),
      .X(parked)
  );
`else
  assign parked = clk | ~en;
`endif

endmodule

// Latch-based clock gate, the kit's sg13g2_lgcp_1 in synthesis and its behaviour in simulation
module naktu_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
