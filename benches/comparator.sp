hebrailamp comparator: decision, delay, offset and idle current
.include ../ip/hebrailamp_comparator.sp
.include ../ip/hebrailamp_calswitch.sp
.include ../ip/hebrailamp_shift.sp
.include ../ip/hebrailamp_shiftdown.sp

.param offset_input=0 first_input=-0.05 base_level={vdd/2}

* SUPPLIES
* The comparator has a supply of its own, so that its idle current is read apart from the
* divider and the strobe shifter.
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vdds vdds 0 {vdd}
Vss vss 0 0
Vcore vdd_core 0 {vdd_core}

* REFERENCE
* The calibration switches in the integration phase make the reference, with both pair gates on it.
vcal cal 0 {vdd}
vintegrate integrate 0 {vdd}
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
Cinp inp_gate 0 1.3p
Cinn inn_gate 0 1.3p
xref vdd vss inp inn inp_gate inn_gate out ref cal integrate hebrailamp_calswitch

* AMPLIFIER OUTPUT
* out moves by first_input against the reference, then by offset_input from 0.3 us, and carries
* the 20 pF load. base_level is set to the reference from the operating point.
vbase base 0 dc {base_level}
vstep step base PWL(0 {first_input} 0.3u {first_input} 0.301u {offset_input})
Rout step out 1k
Cout out 0 20p

* STROBE
* Two 100 ns pulses from a logic gate on vdd_core through the up-shifter: the first sets a known
* decision, the second decides the input under test.
vpulse pulse 0 PWL(0 0 0.1u 0 0.1002u {vdd_core} 0.2u {vdd_core} 0.2002u 0 0.5u 0 0.5002u {vdd_core} 0.6u {vdd_core} 0.6002u 0)
Rpulse pulse pulse_pin 2k
xstrobe vdds vss vdd_core pulse_pin strobe hebrailamp_shift
Cstrobe strobe 0 10f

xdut vddc vss out ref strobe decision_high hebrailamp_comparator
xdown vss vdd_core decision_high decision hebrailamp_shiftdown
Cdecision decision 0 5f

.control
set num_threads=1
set curplot = const
let measured = 0
let core = 0
let core_half = 0
let supply_half = 0
let ref_level = 0
let low_limit = -0.03
let high_limit = 0.03
let first_decision = 0
let second_decision = 0
let offset_mv = 0
let delay_rise = 0
let delay_fall = 0
let idle_na = 0
let step_index = 0
let middle = 0
let failures = 0
let prior_value = 0
let prior_index = 0
let trip = vector(2)
let hysteresis_mv = 0

* The first strobe sets a known decision from first_input, the second one from offset_input. A
* run that does not end in a clean level at both points counts as a failure.
op
let core = v(vdd_core)
let core_half = core / 2
let supply_half = v(vdd) / 2
let ref_level = v(ref)
set ref_string = "$&ref_level"
alterparam base_level = $ref_string

* OFFSET
* Bisection on offset_input for the input at which the decision turns over, once after a low
* decision and once after a high one. The two must agree, or the latch remembers its last state.
let prior_index = 0
foreach prior -0.05 0.05
  alterparam first_input = $prior
  let prior_value = $prior
  let low_limit = -0.03
  let high_limit = 0.03
  let step_index = 0
  while step_index < 14
    let middle = (low_limit + high_limit) / 2
    alterparam offset_input = $&middle
    reset
    save decision
    tran 0.5n 0.8u
    meas tran first_decision find v(decision) at=0.45u
    meas tran second_decision find v(decision) at=0.79u
    if prior_value < 0 & first_decision > 0.1 * core
      let failures = failures + 1
    end
    if prior_value > 0 & first_decision < 0.9 * core
      let failures = failures + 1
    end
    if second_decision > 0.9 * core
      let high_limit = middle
    else
      if second_decision < 0.1 * core
        let low_limit = middle
      else
        let failures = failures + 1
      end
    end
    let step_index = step_index + 1
  end
  let trip[prior_index] = 1000 * (low_limit + high_limit) / 2
  let prior_index = prior_index + 1
end
let offset_mv = (trip[0] + trip[1]) / 2
let hysteresis_mv = trip[1] - trip[0]
if failures = 0 & abs(trip[0]) < 29 & abs(trip[1]) < 29
  let measured = measured + 1
else
  echo "error: the bisection met $&failures unclean decisions or ran to its limit"
end

* DELAY AND IDLE CURRENT
* 5 mV past the offset either way. The delay runs from the strobe pin to the decision pin.
let drive = (offset_mv + 5) / 1000
alterparam offset_input = $&drive
alterparam first_input = -0.05
reset
save decision strobe i(vddc)
tran 0.2n 0.8u
meas tran delay_rise trig v(strobe) val=$&supply_half rise=2 targ v(decision) val=$&core_half rise=1
meas tran idle_current avg i(vddc) from=0.7u to=0.8u
let idle_na = -1e9 * idle_current
let drive = (offset_mv - 5) / 1000
alterparam offset_input = $&drive
alterparam first_input = 0.05
reset
save decision strobe
tran 0.2n 0.8u
meas tran delay_fall trig v(strobe) val=$&supply_half rise=2 targ v(decision) val=$&core_half fall=1
if delay_rise > 0 & delay_fall > 0
  let measured = measured + 1
end

* FIGURES
if measured = 2
  let delay_ns = 1e9 * max(delay_rise, delay_fall)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "delay_ns = $&delay_ns"
  echo "idle_na = $&idle_na"
  echo "ref_v = $ref_string"
else
  echo "error: only $&measured of 2 measurements were made, the run is void"
  quit 1
end
quit 0
.endc
.end
