`timescale 1ns / 1ps

// d_cosim wrapper for naktu_cal
// vlnggen sorts ports by its own rules, so the block sees one input and one output vector. d_cosim
// takes each vector MSB first: the first node in a bracket is inputs[6] or outputs[8].
//   inputs  = {thr[2:0], data, bias_ok, en, clk}
//   outputs = {trim[5:0], search, ready, run}
module naktu_cal_cosim (
    input  logic [6:0] inputs,
    output logic [8:0] outputs
);

  naktu_cal cal (
      .clk    (inputs[0]),
      .en     (inputs[1]),
      .bias_ok(inputs[2]),
      .data   (inputs[3]),
      .thr    (inputs[6:4]),
      .run    (outputs[0]),
      .ready  (outputs[1]),
      .search (outputs[2]),
      .trim   (outputs[8:3])
  );

endmodule
