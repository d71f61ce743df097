* The CMFB's inner loop (an analysis bench: docs/hand_analysis.md §14; no figure of the spec is
* read from it). Detector while integrating as in benches/cm_loop.cir (EN and ID high, zero
* input, chopper phases static, bank code @code@), with the outer loop held and the loop through
* the CMFB reference measured by double injection:
*   the sense transistor's gate is held at the DC of the sensed net (1 MH series, 10 F to ground:
*   the operating point is the circuit's, the outer loop carries no AC);
*   the reference transistor's gate is moved to cmr, with VLGV cmr @vcmref@ (0 V, the series probe)
*   and ILGI into @vcmref@ (0 A, the shunt probe), as at the sense point in benches/cm_loop.cir.
* Run 1: series probe on; run 2: shunt probe on. T_in = 1/(v(cmr)|1 + i(@vcmref@ -> cmr)|2) - 1.
* From run 1 (the only excitation is the probe, so each ratio below is carried by the loop):
* the couplings of the output common mode v_ocm = (v(op) + v(on))/2 onto @vcmref@, pcas and vcn,
* and the forward gain v_ocm / v(cmr). Written to tin.txt as f, value pairs: Re T_in, Im T_in,
* |v(@vcmref@)/v_ocm|, |v(pcas)/v_ocm|, |v(vcn)/v_ocm|, |v_ocm/v(cmr)|, phase(v(@vcmref@)/v_ocm) (deg).
* Optional extra elements inside the block (what-if capacitors of the analysis): @extra@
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
ac dec @ppd@ @fstart@ @fstop@
let vy1 = v(xdut.cmr)
let vocm = (v(op) + v(on))/2
let cvcm = mag(v(xdut.@vcmref@)/vocm)
let cpcas = mag(v(xdut.pcas)/vocm)
let cvcn = mag(v(xdut.vcn)/vocm)
let fwd = mag(vocm/v(xdut.cmr))
let pvcm = 180/pi*cph(v(xdut.@vcmref@)/vocm)
alter @v.xdut.vlgv[acmag]=0
alter @i.xdut.ilgi[acmag]=1
ac dec @ppd@ @fstart@ @fstop@
let i2 = -i(v.xdut.vlgv)
let t = 1/(ac1.vy1 + i2) - 1
let tre = real(t)
let tim = imag(t)
wrdata tin.txt tre tim ac1.cvcm ac1.cpcas ac1.cvcn ac1.fwd ac1.pvcm
let npts = length(t)
echo "RESULT npts $&npts"
.endc
.end
