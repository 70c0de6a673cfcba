hebrailamp calibration switches: on-resistance, phases and reference
.include ../ip/hebrailamp_calswitch.sp

* SUPPLY
* The divider's current is read from a supply of its own.
Vdd vdd 0 {vdd}
Vss vss 0 0

* PINS AND CONTROLS
vinp inp 0 {vdd/2}
vinn inn 0 dc {vdd/2} ac 1
vout out 0 {vdd/2}
vcal cal 0 0
vintegrate integrate 0 0

* PAIR GATES
* Each gate node carries about 1.3 pF of pair gates. The test sources draw 10 uA out of a gate only
* while the on-resistance is swept; in use no DC current flows.
Cinp inp_gate 0 1.3p
Cinn inn_gate 0 1.3p
itestp inp_gate 0 dc 0
itestn inn_gate 0 dc 0

xdut vdd vss inp inn inp_gate inn_gate out ref cal integrate hebrailamp_calswitch

* NOISE REFERENCE
* An ideal resistor set to the switch's on-resistance, fed from its own source.
vnoise noise_in 0 dc 0 ac 1
rideal noise_in noise_out 100

.control
set num_threads=1
save all
let supply = 0
let measured = 0
set curplot = const
let r_inn_max = 0
let r_inp_max = 0
let ref_ratio = 0
let ref_current_ua = 0
let ref_off_ua = 0
let phase_error_mv = 0
let noise_ratio = 0
let r_mid = 0
let half = 0
let switch_noise = 0
let normal_error = 1
let reset_error = 1
let integrate_error = 1
let ref_off_v = 0

op
let supply = v(vdd)
set supply_string = "$&supply"

* ON-RESISTANCE OVER THE INPUT RANGE
alter itestp dc = 10u
alter itestn dc = 10u
dc vinn 0 $supply_string 0.02
let r_inn = (v(inn) - v(inn_gate)) / 10u
let r_inn_max = vecmax(r_inn)
dc vinp 0 $supply_string 0.02
let r_inp = (v(inp) - v(inp_gate)) / 10u
let r_inp_max = vecmax(r_inp)
if r_inn_max > 0 & r_inp_max > 0
  let measured = measured + 1
else
  echo "error: no on-resistance was measured"
end

* SWITCH NOISE
* The kit's models have given a conducting switch a wrong thermal noise, so the inn switch at
* mid-supply is held against an ideal resistor of its own on-resistance.
let half = supply / 2
alter vinn dc = $&half
op
let r_mid = (v(inn) - v(inn_gate)) / 10u
set r_string = "$&r_mid"
alter rideal = $r_string
alter itestp dc = 0
alter itestn dc = 0
noise v(inn_gate) vinn lin 1 100k 100k
let switch_noise = onoise_spectrum
noise v(noise_out) vnoise lin 1 100k 100k
let noise_ratio = (switch_noise / onoise_spectrum)^2
if noise_ratio > 0
  let measured = measured + 1
else
  echo "error: no switch noise"
end

* PHASES
* Pins and out at three distinct levels, so that a wrong switch shows at once.
alter vinp dc = 0.8
alter vinn dc = 2.0
alter vout dc = 1.2
op
let normal_error = max(abs(v(inp_gate) - 0.8), abs(v(inn_gate) - 2.0))
let ref_off_ua = -i(vdd) * 1e6
let ref_off_v = v(ref)
alter vcal dc = $supply_string
op
let reset_error = max(abs(v(inp_gate) - v(ref)), abs(v(inn_gate) - 1.2))
alter vintegrate dc = $supply_string
op
let integrate_error = max(abs(v(inp_gate) - v(ref)), abs(v(inn_gate) - v(ref)))
let ref_ratio = v(ref) / supply
let ref_current_ua = -i(vdd) * 1e6
let phase_error_mv = 1000 * max(max(normal_error, reset_error), integrate_error)
if ref_ratio > 0
  let measured = measured + 1
end

* FIGURES
if measured = 3
  echo "r_inn_max_ohm = $&r_inn_max"
  echo "r_inp_max_ohm = $&r_inp_max"
  echo "r_inn_mid_ohm = $&r_mid"
  echo "switch_noise_ratio = $&noise_ratio"
  echo "phase_error_mv = $&phase_error_mv"
  echo "ref_ratio = $&ref_ratio"
  echo "ref_current_ua = $&ref_current_ua"
  echo "ref_off_current_ua = $&ref_off_ua"
  echo "ref_off_v = $&ref_off_v"
else
  echo "error: only $&measured of 3 measurements were made, the run is void"
  quit 1
end
quit 0
.endc
.end
