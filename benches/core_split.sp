hebrailamp class-AB core alone: the split of the class-AB devices at rest
.include ../ip/hebrailamp_classab.sp
.include core_fixture.inc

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

* REST
* The quiescent point is where the output carries no current.
let iout = i(vsso) + i(vddo)
let mabp_abs = abs($imabp)
let mabn_abs = abs($imabn)
let mfp_abs = abs($imfp)
let mfn_abs = abs($imfn)
let mabp_rest = 1e30
let mabn_rest = 1e30
let mfp_rest = 1e30
let mfn_rest = 1e30
meas dc mabp_rest find mabp_abs when iout=0
meas dc mabn_rest find mabn_abs when iout=0
meas dc mfp_rest find mfp_abs when iout=0
meas dc mfn_rest find mfn_abs when iout=0
if mabp_rest > 1e29 or mabn_rest > 1e29 or mfp_rest > 1e29 or mfn_rest > 1e29
  echo "ERROR: core_split: a class-AB device current was not measured at rest"
  quit 1
end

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
