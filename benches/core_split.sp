hebrailamp class-AB core alone: quiescent current, off-device ratio and the split of the class-AB devices at rest
.include ../ip/hebrailamp_classab.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vddo vddo 0 {vdd}
Vsso vsso 0 0
Vmid mid 0 {vdd/2}

* BIAS LINES
* Diodes of the size of the core's own 10 uA sources.
Ibp bp 0 10u
XDBP bp bp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
Ibn vdd bn 10u
XDBN bn bn vss vss sg13_hv_nmos w=10u l=2u ng=1

* RIGHT BRANCH
* The folded cascode's 100 uA, with 300 kOhm standing in for its output resistance. Idrive
* steers current between the top and bottom source, which moves gp and gn together.
Idrive 0 drive dc 0
Vdrive drive 0 0
Bgp vdd gp I=100u + i(Vdrive)/2
Rgp vdd gp 300k
Bgn gn vss I=100u - i(Vdrive)/2
Rgn gn vss 300k

* LEFT BRANCH
* fln is the gate of the bottom mirror. Its diode carries the branch and the 46 uA that the
* input pair adds to the mirror at rest.
Iflp vdd flp 100u
Rflp vdd flp 300k
Ifold vdd fln 46u
XNB1 fln fln vss vss sg13_hv_nmos w=100u l=2u ng=10

* CORE
xdut vdd vss vddo vsso bp bn flp fln gp gn out hebrailamp_classab

* OUTPUT
* Held at mid-supply, so that every point of the sweep is a steady output current.
Vhold out mid 0
Rload out mid 2k
Cload out 0 20p

.control
set num_threads=1

* CLASS-AB DEVICE PROBES
* Device probes only resolve on the schematic, because extraction renumbers the devices.
set imabp = @n.xdut.xmabp.nsg13_hv_pmos[ids]
set imabn = @n.xdut.xmabn.nsg13_hv_nmos[ids]
set imfp = @n.xdut.xmfp.nsg13_hv_pmos[ids]
set imfn = @n.xdut.xmfn.nsg13_hv_nmos[ids]
save all $imabp $imabn $imfp $imfn

dc Idrive -60u 60u 0.05u

* OUTPUT DEVICE CURRENTS
* MOP draws only from vddo and MON returns only into vsso, whatever the netlist calls them.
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
let mabp_rest = 1e30
let mabn_rest = 1e30
let mfp_rest = 1e30
let mfn_rest = 1e30
meas dc mop_rest find imop when iout=0
meas dc mon_rest find imon when iout=0
meas dc pair_rest find ipair when iout=0
meas dc float_rest find ifloat when iout=0
meas dc mop_sink find imop when iout=3m
meas dc mon_source find imon when iout=-3m
let mabp_abs = abs($imabp)
let mabn_abs = abs($imabn)
let mfp_abs = abs($imfp)
let mfn_abs = abs($imfn)
meas dc mabp_rest find mabp_abs when iout=0
meas dc mabn_rest find mabn_abs when iout=0
meas dc mfp_rest find mfp_abs when iout=0
meas dc mfn_rest find mfn_abs when iout=0
if mop_rest > 1e29 or mon_rest > 1e29 or pair_rest > 1e29 or float_rest > 1e29
  echo "ERROR: core: the output never crosses zero current"
  quit 1
end
if mabp_rest > 1e29 or mabn_rest > 1e29 or mfp_rest > 1e29 or mfn_rest > 1e29
  echo "ERROR: core: a class-AB device current was not measured at rest"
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

* CLASS-AB SPLIT AT REST
let mabp_ua = mabp_rest*1e6
let mabn_ua = mabn_rest*1e6
let mfp_ua = mfp_rest*1e6
let mfn_ua = mfn_rest*1e6
echo "mabp_ua = $&mabp_ua"
echo "mabn_ua = $&mabn_ua"
echo "mfp_ua = $&mfp_ua"
echo "mfn_ua = $&mfn_ua"
quit 0
.endc
.end
