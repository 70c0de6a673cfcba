# Fast-mode bandwidth missed at the slow corner in the NMOS range

The first ac_fast run at the slow corner gave 18.3 MHz at a common mode of VDD - 0.3 V, against
the specification's 20 MHz. Across the NMOS-only range the cm bench read 19.4 to 19.6 MHz, and
about 23 MHz where the PMOS pair works alone.

Cause: the handover mirror was 0.85:1, on the expectation that the NMOS pair's lower slope factor
gives it 10 to 20% more gm/Id. At 125 C on the slow process the NMOS pair ran at a gm/Id of 11.0
against 10.3 for the PMOS pair (0.455 mS at 41 uA against 0.507 mS at 49 uA), so it had about
10% less gm. MOP also loses gm as the output nears VDD.

Fix: the handover mirror is now 1:1 and the NMOS pair 120u/1.3u (was 78u/1.3u). The bandwidth at
slow rose to 22.5 MHz, while the phase margin at the handover fell to 60.0 degrees at fast and
59.3 degrees at skew_hot. Rz was then raised from 1.7 kOhm to 2.2 kOhm (XRZ1 and XRZ2 at 17 um),
which gives 60.5 degrees at fast, 62.4 degrees at skew_hot and 24.2 MHz at slow. A further step
to 21 um cost phase at fast (55.1 degrees) and was dropped. All figures are from
`signoff sim signoff/hebrailamp.toml ac_fast --corner C`.
