Chain model
===========

The model in ``model/`` describes the receiver from the source EMF to the limiter output with a
handful of equations, and takes every parameter from block analyses that ngspice runs at the
same corner. It exists for the figures that a transient of the transistors cannot give: the
bit-error ratio against input amplitude, the input for a bit-error ratio of 1e-12, and the
jitter against the residual offset. It is compared with the transistors on one figure, the
detector-plus-limiter conversion gain at 20 mV.

Equations
---------

Input network
  The base amplitude over the EMF is a second-order band-pass,
  ``|H(f)| = H0 / sqrt(1 + Q^2 (f/f0 - f0/f)^2)``, fitted to an ``.ac`` sweep from 40 to 60 GHz.

Detector
  Each half of the push-push pair sees half the differential base amplitude ``V_b``. An
  exponential device driven by ``(V_b/2) cos(wt)`` carries a mean current of ``I_0 I0(x)``, with
  ``I0`` the modified Bessel function and ``x = V_b / (2 zeta V_T)``. The two halves and the
  dummy's subtraction give ``V_det = 2 R_L I_0 (I0(x) - 1)``, which is
  ``R_L I_0 V_b^2 / (8 zeta^2 V_T^2)`` at small input. ``R_L`` is the detector node's impedance
  at 1 MHz in the ``.ac`` run and ``I_0`` the pair's branch current at the operating point. Only
  ``zeta`` is fitted, to the detector's levels at 6, 12 and 30 mV of a 50 GHz carrier. The
  node's pole comes from the same ``.ac`` run.

Limiter
  Each stage is a pole followed by ``y = A tanh(G (x - x0) / A) + y0``. The gain ``G``, swing
  ``A`` and offsets are fitted to a slow current ramp through the detector node with the carrier
  off, stage by stage from its own input and output. The ramp runs down, up and down again, so
  the stage's lag cancels in the fit. The pole of each stage is the -3 dB point of its own
  ``.ac`` response.

Noise
  The decision is taken by the c2c's comparators, so the zero level's noise is the ``.noise``
  density at the c2c preamplifier's output (the last linear node before them), integrated from
  1 MHz to 100 GHz and divided by the gain from the detector output to that node at low
  frequency. It holds every source up to there, the preamplifier's own included, through the
  bandwidth the comparators see. At the one level the carrier also mixes the bases' noise around
  50 GHz (from a second ``.noise`` run at the bases) into the baseband,
  ``sigma_mix^2 = (dV_det/dV_b)^2 * 2 S_b * B``, where ``B`` is the noise bandwidth from the
  detector node to the preamplifier's output. The bench also prints the noise at the limiter
  output referred the same way (``noise_limiter_mv``), which was the model's first choice. ngspice has no periodic noise analysis and its devices
  are silent in a transient, so every noise figure here is an estimate from ``.noise``.

Bit errors
  The threshold sits at the pin-set step above the calibrated zero, plus any residual offset.
  With ``Q0 = V_th / sigma_0`` and ``Q1 = (V_1 - V_th) / sigma_1``, the bit-error ratio is
  ``(Q(Q0) + Q(Q1)) / 2`` for equally likely bits. The step is measured in the same run, as the
  detector output's change when the trim code moves by four.

Edges
  A PRBS7 envelope drives the detector node's pole, the threshold is subtracted, and the three
  stages follow with their poles and centred tanh curves. The spread of the limiter output's zero
  crossings about the bit grid is the jitter. The c2c is outside the model, so the model's jitter
  is that of the limiter output.

Benches
-------

``benches/model_ac.sp`` holds the small-signal analyses (the input network, the detector node and
each stage's response, and the ``.noise`` runs at the limiter output, at the c2c preamplifier's
output and at the bases) and ``benches/model_tran.sp`` the large-signal
ones (a carrier staircase of 0, 6, 12, 20 and 30 mV, then the current ramp). Both are plain decks
of the whole front end (``naktu_afe``), awake and searching at code 32. ``model/bench.py`` joins
each to the corner's header and cells, with the extracted core, runs them, fits the model and
prints its figures. It writes its runs' tables into its own folder and reads nothing else.
Before the decks it runs the ac bench's transient wake of the same receiver
(``benches/ac_wake.sp``) and gives every plain node's final voltage to both decks as a nodeset,
because the extracted core's self-heating units left the operating point to chance at some corners
and resistor values.

The model bench (``python3 model/bench.py model``) prints ``gain_error_db``, the magnitude of the
difference in conversion gain at 20 mV between the model and the transistors of the same run.
The 20 mV level is never used in a fit. It also prints the fitted parameters, the Q of both
levels at 30 mV, the bit-error ratio at 30 mV with no residual and with the threshold 1.5 mV
high and low (``log10_ber_30mv_residual_plus`` and ``_minus``), the jitter with and without a
residual, and
writes ``model_curve.csv``, the bit-error-ratio curve with the transistor points beside it (the
simulated detector levels at 6, 12, 20 and 30 mV taken through the same noise).

The noise bench (``python3 model/bench.py noise``) runs ``benches/noise.sp`` for the noise
figures of doc/noise.rst at each corner, and at tt also runs the model for the sensitivity.

Sensitivity
-----------

The thr pins move the threshold in DAC steps (four by default). We print the smallest input that
reaches a bit-error ratio of 1e-12 over the eight threshold codes, with the code that gives it,
and the floor that the zero level alone sets at the default code.

Link with a residual offset
---------------------------

``model/seeds.py`` takes the residual and one level of each of the 20 offset seeds at slow and
fast from a signoff run, rebuilds the chain from the model bench's printed parameters at that
corner, and gives each seed's jitter and bit-error ratio with the threshold moved by the seed's
signed residual. ``make link-residual`` runs it on the last ``make test``.

The seeds' figures are in the README and the datasheet, from the run they name.

Comparison with the transistors
-------------------------------

In the clean-clone run of revision d3e3527 (model against the extracted core) the conversion gain
at 20 mV agrees within 0.43, 0.11 and 0.46 dB at tt, slow and fast, and the
detector's level at 20 mV within 0.6% (the datasheet has the model's other figures). At 30 mV and
no residual the model's limiter-output jitter is 8.0 ps at tt, where the link bench measures
7.8 ps at the data output. With a residual of 1.5 mV either way it gives 18 to 75 ps at the
limiter output over the three corners, where the linkres bench measures 34 to 284 ps at the data
output at slow and fast. In that linkres run at slow with +1.5 mV (clean-clone run of revision
7387ceb, extracted core) the rising edges lag the falling ones on average by 85 ps at the stage-1
output, 110 ps at the limiter output and 213 ps at the data output, measured from the envelope's
edges. So the model, at 75 ps peak to peak, already falls short at the limiter output, where the
stages come out of saturation more slowly on one edge than a pole and a tanh do, and the c2c
adds about as much again. The model's jitter with a residual is therefore an underestimate, and
the linkres bench stays the measure of the jitter_residual row.

Read at review
--------------

The transient deck's waveform at slow, where the detector node and the stages are slowest
(``model_tran.txt`` of the clean-clone run of revision d3e3527), was read against the averaging
windows. The detector output has settled to within 0.01 mV of each level before its 0.15 ns
window opens. The limiter output has not quite: at 20 mV it still rises by about 0.5% across the
window, which moves the transistors' conversion gain by under 0.1 dB against the row's 1 dB.
On the ramp the whole chain lags, and the limiter output at a given detector output differs by
up to 0.1 V between the rising and falling legs where the transfer is steepest. Each stage alone
shows 1 to 3% of its span, and the stage fits take both legs, so the lag averages out of them
(the fitted gains lie 3 to 5% over the ``.ac`` gains at tt). A slower ramp would shrink it; none
was tried.
