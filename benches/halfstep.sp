hebrailamp half-step cell, reset phase and forced fast mode in the amplifier
.include ../ip/hebrailamp.sp

* MODE AND INPUT
Vfast fast_drive 0 {vdd}
vcm cm 0 {vdd/2}
rsource cm inp 50

xdut vdd vss vddo vsso vdd_core inp out out fast enable trim4 trim3 trim2 trim1 trim0 cal integrate strobe bias_ok decision hebrailamp
.include fixture.inc

.control
set num_threads=1
set curplot = const
let measured = 0
let supply = 0
let offset_cal = 0
let offset_cal_slow = 0
let offset_16 = 0
let offset_15 = 0
let ref_level = 0
let gate_error = 1
let bias_ok_v = 0
let tail_fast = 0
let tail_cal_slow = 0

* RESET PHASE
* cal high and integrate low: unity gain around the reference, code 16 with the half step.
op
let supply = v(vdd)
let bias_ok_v = v(bias_ok)
set supply_string = "$&supply"
alter vcal dc = $supply_string
op
let offset_cal = v(out) - v(xdut.ref)
let ref_level = v(xdut.ref)
let gate_error = max(abs(v(xdut.inp_gate) - v(xdut.ref)), abs(v(xdut.inn_gate) - v(out)))
let tail_fast = abs(@n.xdut.xin.xmtail.nsg13_hv_pmos[ids])
if abs(offset_cal) < 0.03 & gate_error < 1e-4
  let measured = measured + 1
else
  echo "error: the reset phase does not hold out on the reference"
end

* FAST MODE FORCED
* The mode pin low must change nothing while cal is high.
alter vfast dc = 0
op
let offset_cal_slow = v(out) - v(xdut.ref)
let tail_cal_slow = abs(@n.xdut.xin.xmtail.nsg13_hv_pmos[ids])
if abs(offset_cal_slow) < 0.03
  let measured = measured + 1
end

* NORMAL OPERATION AT THE SAME COMMON MODE
* Codes 16 and 15 give the step; the half step is the reset phase against code 16.
alter vfast dc = $supply_string
alter vcal dc = 0
set ref_string = "$&ref_level"
alter vcm dc = $ref_string
op
let offset_16 = v(out) - v(inp)
alter vhigh dc = 0
alter vlow dc = $supply_string
op
let offset_15 = v(out) - v(inp)
if abs(offset_16) < 0.03 & abs(offset_15) < 0.03
  let measured = measured + 1
end

* FIGURES
if measured = 3
  let step_mv = 1000 * (offset_16 - offset_15)
  let half_step_mv = 1000 * (offset_cal - offset_16)
  let half_step_ratio = half_step_mv / step_mv
  let forced_mode_error_mv = 1000 * abs(offset_cal_slow - offset_cal)
  let forced_tail_ratio = tail_cal_slow / tail_fast
  let ref_ratio = ref_level / supply
  echo "step_mv = $&step_mv"
  echo "half_step_mv = $&half_step_mv"
  echo "half_step_ratio = $&half_step_ratio"
  echo "forced_mode_error_mv = $&forced_mode_error_mv"
  echo "forced_tail_ratio = $&forced_tail_ratio"
  echo "ref_ratio = $&ref_ratio"
  echo "bias_ok_v = $&bias_ok_v"
else
  echo "error: only $&measured of 3 measurements were made, the run is void"
  quit 1
end
quit 0
.endc
.end
