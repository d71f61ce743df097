* edtil device bench: npn13G2 short-circuit current gain h21 = ic/ib against frequency
* at a list of base-emitter biases, fixed Vce (collector AC-shorted by its DC source).
* fT = frequency where |h21| = 1 (unity crossing).  One AC sweep per Vbe, all appended to {out}
* (columns: f re(h21) im(h21)); each sweep prints RESULT ic_<k> (A) and ft_<k> (Hz).
* Curly-brace placeholders are filled by edtil/devices.py (str.format).
{libs}
.temp {temp}
VC c 0 {vce}
VB b 0 dc 0.8 ac 1
XQ1 c b 0 0 npn13G2 Nx={nx}
* start the self-heating node at 0 K rise: avoids a NaN in the first Newton step at hot corners
.nodeset v(xq1.t)=0
.control
set wr_singlescale
set appendwrite
let k = 0
foreach vb {vbe_list}
  alter VB dc = $vb
  op
  let icop = -i(VC)
  let ibop = -i(VB)
  echo "RESULT vbe_$&k $vb"
  echo "RESULT ic_$&k $&icop"
  echo "RESULT ib_$&k $&ibop"
  ac dec {ppd} {fstart} {fstop}
  let h21 = i(VC)/i(VB)
  let mh = mag(h21)
  meas ac ftx when mh=1
  echo "RESULT ft_$&k $&ftx"
  wrdata {out} h21
  let k = k + 1
end
.endc
.end
