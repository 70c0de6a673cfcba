# The comparator's kickback offset

With the SR latch mended, the comparator bench (typ, no mismatch, the reference made by the
calibration switches in the integration phase) still gave an offset of -8.4 mV, with an input
pair of 6 um by 2 um and a 2 pF capacitor on the reference.

Cause: while the strobe is low the tail floats up to about 1.2 V and the latch sides sit at VDD.
When the strobe rises, both fall, and the input pair couples the step through its gate
capacitance into both inputs. out carries the 20 pF load, but the reference had only its own
2 pF and the pair gates (about 4.6 pF together), so it fell by about 10 mV against 2 mV on out.
The comparator then saw out higher than it was.

Fix: a smaller input pair (4 um by 2 um, 8 um2, which still gives about 3.5 mV sigma) and 6 pF on
the reference. The same bench gives -1.8 mV without mismatch (-1.5 mV once it takes the mean of
the bisections after a low and a high decision). On 16 mismatch samples at typ
(`signoff sim signoff/hebrailamp.toml comparator --corner typ --samples 16 -j 2`) the offset
runs from -7.6 mV to +5.7 mV, mean -2.5 mV and sigma 3.6 mV, so the mean plus three sigma is
13.4 mV against 20 mV.

The reference now has a time constant of about 170 ns (19 kOhm of divider on 8.6 pF), well inside the
2 us reset phase.
