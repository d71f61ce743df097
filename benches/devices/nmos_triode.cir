* edtil device bench: sg13_lv_nmos transfer sweep in triode (small Vds), body at 0 V
* Source at Vsb, gate swept Vgs (relative to source), drain at Vds above the source.
* Output {out}: columns  vgs id  vgs gm   (id into the drain, A; gm = dId/dVgs, S)
* Curly-brace placeholders are filled by edtil/devices.py (str.format).
{libs}
.temp {temp}
VS s 0 {vsb}
VG g s 0
VD d s {vds}
XM1 d g s 0 sg13_lv_nmos w={w} l={l} ng=1
.control
dc VG 0 {vgs_hi} {vgs_step}
let id = -i(VD)
let gm = deriv(id)
wrdata {out} id gm
meas dc id_bias find id at={vgs}
meas dc gm_bias find gm at={vgs}
echo "RESULT id_bias $&id_bias"
echo "RESULT gm_bias $&gm_bias"
.endc
.end
