# Error model

The error model (hebrailamp/model.py) predicts the settling of a step, the offset left by the trim
and by the start-up calibration, and the input noise. Its parameters come from block decks that the
model bench (benches/model.py) runs at the corner, and the same bench simulates the whole amplifier
with the settle bench's drive and load to hold the model to the transistors. Both use the extracted
class-AB core. The locked row model_settling holds the difference in settling time to 15%.

## Settling

We split the step into slewing and a linear tail.

- While the input error exceeds I_tail / gm1, the input pairs are fully steered and the output
  slews at I_tail / Cc, where Cc = Cm1 + Cm2 + Cf and Cf is the gate-to-out capacitance of the
  output pair.
- From an error of I_tail / gm1 on, the loop is linear. The tail is the time for the closed-loop
  step of that height to stay within the band (0.1% of the step).
- Half of the 1 ns input edge is added.

The linear loop has one gate node (gp and gn together) with C1 and gm2 = gm(MOP) + gm(MON), the
two Miller branches (each Cm in series with its Rz) and Cf from that node to out, and CL and GL at
out. With the Miller admittance Y(s), the closed loop is

    T(s) = gm1 (gm2 - Y) / (D + gm1 (gm2 - Y)),   D = (GL + s CL)(s C1 + Y) + Y (s C1 + gm2)

which is the two-pole loop with the Rz zero, plus the pole that Rz forms with C1. The first stage
is taken as an ideal integrator, because the band is taken around the final value, as in the
settle bench. The step response comes from the partial fractions of T(s)/s. Each edge is modelled
with the parameters at its own final level (1.9 V for the rising edge, 0.9 V for the falling edge),
and the figure is the worse edge, as in the settle bench.

| Parameter | Deck | Measurement |
|---|---|---|
| gm1 | hebrailamp_input fed by hebrailamp_bias, folding nodes held | signal current into the gate node at 100 kHz, both inputs at the final level |
| I_tail | the same deck | signal current with inp at the final level and inn at the start level |
| Cm and Rz of each branch | hebrailamp_summing fed by hebrailamp_bias, every port held | 1 / Y21 from gp (gn) to the held out at 10 MHz |
| C1 | the summing deck and the core deck | current into both gates that does not reach out |
| gm2 and Cf | extracted hebrailamp_classab fed by hebrailamp_bias, ports held, with the wire estimates | current into the held out with both gates driven |
| CL and GL | the core deck | admittance at out with the gates held, 2 kOhm and 20 pF included |

The held voltages come from an operating point of the whole amplifier at that level, which gives
no parameter of its own. The core deck does not use the core's own fixture, because its lines come
from ideal 10 uA sources that do not follow the corner, and Iq (and so gm2) follows the bias. Each
deck checks that it ran at the corner's temperature and supply. The held out of the core deck must
take less than 2% of the MOP current, which shows that the held ports are the amplifier's
operating point.

## Offset and trim

- One code moves the offset by 2 I_unit / gm1, and the range is 31 I_unit / gm1 either way.
  I_unit is the difference between codes 31 and 0 at the held folding nodes, over 62.
- The DNL is the largest departure of one code step from the mean step, from each bit alone.
- After trim, the residual is half a step plus the DNL.
- After the start-up calibration, it is half a step plus the decision error. The decision error is
  the comparator's 20 mV (3 sigma, at out) over the integration gain gm1 T / Cc with T = 5 us,
  plus 3 sigma of the input noise over the band below.

gm1 is taken at mid-supply, where the trim is chosen. These residuals are the quantisation floor
alone: mismatch and the one code shared by both modes are the trim bench's.

## Noise

The noise figures come from .noise of the whole amplifier at mid-supply: the density at 100 kHz,
and its rms from 1 kHz to 100 kHz, the upper end being 1 / (2T) of a 5 us integration. Each run
checks that an rppd resistor makes the noise of an ideal resistor of its value, and that the
integral agrees within 5% with ngspice's own inoise_total over the same sweep.

## Results

Fast mode, the 0.9 V to 1.9 V step, worse edge of each. Each row is one run of
`signoff sim signoff/hebrailamp.toml model --corner CORNER --out DIR` on the tree of commit 91a79d1
with the model added.

| Corner | Model (ns) | Transistors (ns) | Error (%) | Slew rate (V/us) | Model GBW at mid-supply (MHz) | Model phase margin (deg) |
|---|---|---|---|---|---|---|
| typ | 58.5 | 62.1 | 5.8 | 29.0 | 29.4 | 81.0 |
| slow | 70.6 | 69.4 | 1.7 | 27.5 | 23.4 | 83.4 |
| slow_cold | 79.5 | 82.2 | 3.2 | 19.3 | 24.9 | 80.8 |
| fast | 46.4 | 49.4 | 6.2 | 33.4 | 39.7 | 76.1 |
| skew_hot | 41.9 | 42.1 | 0.4 | 44.7 | 35.9 | 73.1 |
| fast_wcs_cold | 70.3 | 75.5 | 6.9 | 23.1 | 33.3 | 86.4 |

The transistor times equal those of the settle bench (62.13 ns and 59.62 ns at typ, both edges).

Offset and noise in fast mode, from the same runs:

| Corner | Step (mV) | Range (mV) | DNL (mV) | After trim (mV) | After calibration (mV) | Noise at 100 kHz (nV/rtHz) | Noise, 1 kHz to 100 kHz (uV rms) |
|---|---|---|---|---|---|---|---|
| typ | 0.799 | 12.4 | 0.007 | 0.406 | 0.450 | 18.8 | 9.8 |
| slow | 1.006 | 15.6 | 0.010 | 0.513 | 0.563 | 22.4 | 11.5 |
| slow_cold | 0.596 | 9.2 | 0.005 | 0.303 | 0.347 | 16.2 | 8.3 |
| fast | 0.636 | 9.9 | 0.006 | 0.324 | 0.356 | 14.7 | 7.7 |
| skew_hot | 0.986 | 15.3 | 0.010 | 0.503 | 0.539 | 18.8 | 9.9 |
| fast_wcs_cold | 0.600 | 9.3 | 0.006 | 0.305 | 0.344 | 15.2 | 7.8 |

The step grows with temperature, as the trim current is PTAT. `make model MODE=slow STEP=1.0` at typ
predicts 181 ns for slow mode, a step of 0.786 mV, 0.400 mV after trim, 0.484 mV after calibration
and 27.2 nV/rtHz. No transistor run checks the slow-mode settling.

## Limits

The model is 0.4% to 6.9% faster than the transistors at five corners and 1.7% slower at slow. At
skew_hot and mid-supply its phase margin is 73.1 degrees, where the ac_fast bench gives 63.6
degrees (`signoff sim signoff/hebrailamp.toml ac_fast --corner skew_hot`). The model leaves out
the poles at the folding nodes and treats gp and gn as one node. These are the likely causes of
the gap, but neither has been analysed on its own. The one-node view holds only while both Miller
branches are alike: with the planted fault miller_half the model misses the transistors by 32%
(note miller_half).
