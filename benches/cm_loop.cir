* Common-mode feedback loop gain of the detector while integrating (EN and ID high, zero input,
* chopper phases static, bank code @code@).
* The loop is broken at the gate of the CMFB sense transistor, found by connectivity on the
* schematic and the extracted netlist alike (the MOS whose gate is on @cmx@, the net with a MIM
* cap to each output): edtil moves that gate to cmxin and adds, inside the block, LBRK (1 MH)
* that closes DC and CINJ (10 F) through which the AC test signal enters. The capacitive
* common-mode sense has no DC path, so two 1 GOhm resistors from OP and ON to @cmx@ stand for the
* reset that sets it in the circuit (negligible above 1 kHz). Ideal elements here are bench-only.
* T(f) = -v(@cmx@)/v(cmxin); the reference is the gate of the pair's other device, @vcmref@.
@libs@
.temp @temp@
@dut@
.param vdd=@vdd@ vicm=@vicm@
VDD vdd 0 {vdd}
VSS vss 0 0
VIP vip 0 {vicm}
VIN vin 0 {vicm}
IB vdd ibias @ibias@
VID id 0 {vdd}
VEN en 0 {vdd}
VPH ph 0 0
VPHO pho 0 0
@bitsrc@
XDUT vdd vss vip vin op on id en ph pho ibias @bitnodes@ @dutname@
@nodesets@
.option rshunt=1e12
.control
op
let vcm_out = (v(op) + v(on))/2
let vcm_ref = v(xdut.@vcmref@)
echo "RESULT vcm_out $&vcm_out"
echo "RESULT vcm_ref $&vcm_ref"
ac dec 40 1e4 1e10
let t = -v(xdut.@cmx@)/v(xdut.cmxin)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac t_lf find tdb at=1e4
meas ac ph_lf find tph at=1e4
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
echo "RESULT t_lf $&t_lf"
echo "RESULT ph_lf $&ph_lf"
echo "RESULT ugf $&ugf"
echo "RESULT ph_ugf $&ph_ugf"
.endc
.end
