# Fingers of the extracted core

Magic lists every finger of a multi-finger device as a device of its own. The redrawn core with the
shutdown switches and the current limit extracts to 169 devices, against 102 before, mostly from
the two 22-finger reference copies of the limit, and the whole amplifier's benches then ran about
45% slower. The clean-clone `.ci/run` of commit ce769e0 spent 202 CPU-minutes on the amplifier's
benches, against 124.7 for the specification as built (cal 59.5 against 40.8, trim 31.5 against
22.0, startup 22.4 against 16.9), so it could not finish within 30 minutes. That run was stopped
in its planted faults, after the rows had taken more than 30 minutes.

In the same run, the cal_low bench's sample 4 at slow_cold ran for more than 27 CPU-minutes, where
the other samples took 3 to 4. A copy of its deck ran to 38 us of simulated time in 130 s, where
an integration phase starts with VDD held at 2.299 V, 5 mV above the detector's threshold, but did
not reach 40 us in 160 s nor 45 us in 9 CPU-minutes. The cause was not found. The same sample runs to its end in about 3 minutes on the
core's schematic (0.074 mV) and on the merged netlist below (0.026 mV). With the limit's clamps
tied off on the schematic, sample 4 stopped with "timestep too small" on the bench's own supply
source instead, so the bench's behavioural supply near the threshold is the fragile part, not the
limit.

## Fix

`make pex` now writes a second netlist from Magic's extraction, with the fingers that share all
four nets, the model and the length merged into one device with ng fingers (hebrailamp.merge_fingers).
Widths, areas and perimeters add up, and every capacitor is kept. The kit's model takes the finger
width as w/ng, as it does for the schematic's multi-finger devices. The amplifier's configuration
names that netlist as the core's extraction, and signoff matches it to the schematic before any
bench runs. The core's own configuration still simulates Magic's netlist as it is.

The core then has 41 devices. With the same circuit, layout, corners and samples, the clean-clone
CI run of commit 9def3a5 spent 129.2 CPU-minutes on the amplifier's benches against 202 for ce769e0
(cal 36.9 against 59.5, trim 18.1 against 31.5, short 5.8 against 9.6), and ended in 26 min 50 s.
Against the CI run of ce769e0, whose runs of these benches had all ended before it was stopped,
the figures of the merged netlist differ as follows (same circuit, layout and corners):

- func, ac_fast, ac_slow, settle and noise: within 0.3%.
- swing and force: the off-device currents within 1.2%. idle: the Iq spread over the common mode by
  up to 0.24 points (4.66% against 4.42% at typ).
- short: the sourced limit within 0.1% at typ, the sunk limit by up to 7.2% (higher, at fast and
  fast_wcs_cold), and the ringing by up to 0.4 points.
- startup: 0.424 us against 0.386 us from held lines at typ.
- shutdown: the supply and rail currents in the nanoampere range by up to 53% (lower).

We did not find which terms of the kit's model move these figures, nor which of the two netlists
is nearer the silicon.
