hebrailamp class-AB core alone: quiescent current and off-device ratio from a dc sweep
.include ../ip/hebrailamp_classab.sp
.include core_fixture.inc

.control
set num_threads=1
dc Idrive -60u 60u 0.05u

* OUTPUT DEVICE CURRENTS
* MOP draws only from vddo and MON returns only into vsso, whatever the netlist calls them. Their
* sense copies add about 1/800 and 1/380 of it, and the limit clamps draw nothing while they are off.
let imop = -i(vddo)
let imon = i(vsso)
let iout = imon - imop
let ipair = 100u + i(vdrive)/2 + (v(vdd) - v(gp))/300k
let ifloat = 100u + (v(vdd) - v(flp))/300k

* The quiescent point is where the output carries no current.
let mop_rest = 1e30
let mon_rest = 1e30
let pair_rest = 1e30
let float_rest = 1e30
let mop_sink = 1e30
let mon_source = 1e30
meas dc mop_rest find imop when iout=0
meas dc mon_rest find imon when iout=0
meas dc pair_rest find ipair when iout=0
meas dc float_rest find ifloat when iout=0
meas dc mop_sink find imop when iout=3m
meas dc mon_source find imon when iout=-3m
if mop_rest > 1e29 or mon_rest > 1e29 or pair_rest > 1e29 or float_rest > 1e29
  echo "ERROR: core: the output never crosses zero current"
  quit 1
end
if mop_sink > 1e29 or mon_source > 1e29
  echo "ERROR: core: the sweep does not reach 3 mA each way"
  quit 1
end
if mop_rest < 1e-6 or mon_rest < 1e-6
  echo "ERROR: core: an output device carries no quiescent current"
  quit 1
end

* Sinking 3 mA turns MOP down, sourcing 3 mA turns MON down.
let ratio_sink = mop_sink/mop_rest
let ratio_source = mon_source/mon_rest
let ratio = min(ratio_sink, ratio_source)
let iq_ua = mop_rest*1e6
let iq_mon_ua = mon_rest*1e6
let ioff_mop_ua = mop_sink*1e6
let ioff_mon_ua = mon_source*1e6
let pair_ua = pair_rest*1e6
let float_ua = float_rest*1e6
echo "iq_ua = $&iq_ua"
echo "iq_mon_ua = $&iq_mon_ua"
echo "ratio = $&ratio"
echo "ratio_sink = $&ratio_sink"
echo "ratio_source = $&ratio_source"
echo "ioff_mop_ua = $&ioff_mop_ua"
echo "ioff_mon_ua = $&ioff_mon_ua"
echo "pair_ua = $&pair_ua"
echo "float_ua = $&float_ua"
quit 0
.endc
.end
