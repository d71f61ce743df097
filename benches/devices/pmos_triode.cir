* edtil device bench: sg13_lv_pmos transfer sweep in triode (small Vsd)
* Source at 0 V, n-well/body at Vbs above the source, gate swept to -Vsg, drain at -Vsd.
* Output {out}: columns  vsg id  vsg gm   (id = source-to-drain current, A; gm = dId/dVsg, S)
* Curly-brace placeholders are filled by edtil/devices.py (str.format).
{libs}
.temp {temp}
VB nb 0 {vbs}
VG g 0 0
VD d 0 {neg_vsd}
XM1 d g 0 nb sg13_lv_pmos w={w} l={l} ng=1
.control
dc VG 0 {neg_vsg_hi} {neg_vgs_step}
let vsg = -v(g)
let id = i(VD)
let gm = -deriv(id)
setscale vsg
wrdata {out} id gm
meas dc id_bias find id when vsg={vsg}
meas dc gm_bias find gm when vsg={vsg}
echo "RESULT id_bias $&id_bias"
echo "RESULT gm_bias $&gm_bias"
.endc
.end
