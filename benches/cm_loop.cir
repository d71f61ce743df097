* Common-mode feedback loop gain T(f) of the detector while integrating (EN and ID high, zero
* input, chopper phases static, bank code @code@), measured with the loop closed by double
* injection at one point (Middlebrook's voltage and current injection through one probe, in
* Tian's form; edtil/loop.py derives the formula).
* The point is the gate of the CMFB sense transistor, found by connectivity on the schematic and
* the extracted netlist alike (the MOS whose gate is on @cmx@, the net with a MIM cap to each
* output). edtil moves that gate to cmy and adds, inside the block:
*   VLGV cmy @cmx@ dc 0 ac 1   the series probe, 0 V at DC (the loop stays closed)
*   ILGI 0 @cmx@ dc 0 ac 0     the shunt probe, 0 A at DC
*   RBRKP/RBRKN OP/ON to @cmx@ 1 GOhm: the capacitive common-mode sense has no DC path (the
*                             reset sets @cmx@ while the stack is off); they stand for it at DC
*                             (negligible above 10 kHz)
* Run 1: series probe on (v(cmy) - v(@cmx@) = 1). Run 2: shunt probe on (1 A into @cmx@).
* 1/(1 + T) = v(cmy)|run1 + i(@cmx@ -> cmy)|run2, written as f, Re T, f, Im T to tloop.txt.
* The reference of the CMFB pair is @vcmref@. Probe elements are bench-only.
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
ac dec @ppd@ @fstart@ @fstop@
let vy1 = v(xdut.cmy)
alter @v.xdut.vlgv[acmag]=0
alter @i.xdut.ilgi[acmag]=1
ac dec @ppd@ @fstart@ @fstop@
let i2 = -i(v.xdut.vlgv)
let t = 1/(ac1.vy1 + i2) - 1
let tre = real(t)
let tim = imag(t)
wrdata tloop.txt tre tim
let npts = length(t)
echo "RESULT npts $&npts"
.endc
.end
