* edtil device bench: cap_cmim capacitance from an AC run at {freq} Hz, four sizes
* Each capacitor has its own 1 V AC source; C = Im(I)/(2 pi f).  Prints RESULT c1..c4 (F).
* Curly-brace placeholders are filled by edtil/devices.py (str.format).
{libs}
.temp {temp}
V1 p1 0 dc 0 ac 1
V2 p2 0 dc 0 ac 1
V3 p3 0 dc 0 ac 1
V4 p4 0 dc 0 ac 1
XC1 p1 0 cap_cmim w={w1}u l={l1}u
XC2 p2 0 cap_cmim w={w2}u l={l2}u
XC3 p3 0 cap_cmim w={w3}u l={l3}u
XC4 p4 0 cap_cmim w={w4}u l={l4}u
.control
ac lin 1 {freq} {freq}
let c1 = -imag(i(V1))/(2*pi*{freq})
let c2 = -imag(i(V2))/(2*pi*{freq})
let c3 = -imag(i(V3))/(2*pi*{freq})
let c4 = -imag(i(V4))/(2*pi*{freq})
echo "RESULT c1 $&c1"
echo "RESULT c2 $&c2"
echo "RESULT c3 $&c3"
echo "RESULT c4 $&c4"
.endc
.end
