* edtil device bench: npn13G2 DC (Gummel sweep at fixed Vce)
* Curly-brace placeholders are filled by edtil/devices.py (str.format).
* Run by hand: fill them in, put the kit's .spiceinit beside this file, ngspice -b npn_dc.cir
* Output: {out} with columns  vbe ic  vbe ib   (A, collector/base current into the device)
{libs}
.temp {temp}
.option gmin=1e-15
VC c 0 {vce}
VB b 0 {vce}
XQ1 c b 0 0 npn13G2 Nx={nx}
* start the self-heating node at 0 K rise: avoids a NaN in the first Newton step at hot corners
.nodeset v(xq1.t)=0
.control
dc VB {vbe_lo} {vbe_hi} {vbe_step}
let ic = -i(VC)
let ib = -i(VB)
let beta = ic/ib
wrdata {out} ic ib
meas dc vbe_20u find v(b) when ic=20u
meas dc vbe_40u find v(b) when ic=40u
meas dc vbe_80u find v(b) when ic=80u
meas dc beta_40u find beta when ic=40u
echo "RESULT vbe_20u $&vbe_20u"
echo "RESULT vbe_40u $&vbe_40u"
echo "RESULT vbe_80u $&vbe_80u"
echo "RESULT beta_40u $&beta_40u"
.endc
.end
