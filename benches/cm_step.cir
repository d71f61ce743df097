* Closed-loop common-mode step of the detector while integrating: the netlist of
* benches/cm_loop.cir (probe sources at 0 V and 0 A: the loop closed as in the circuit), EN and
* ID high, zero input, chopper phases static, bank code @code@; at @tstep@ a current step of
* @istep@ into each output (ISP, ISN: a common-mode disturbance, no differential part).
* v_cm = (v(op) + v(on))/2 is written as t, v_cm to step.txt; edtil/loop.py reads its overshoot,
* the damping and frequency of its dominant pole pair and whether it settles.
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
ISP 0 op pulse(0 @istep@ @tstep@ 1n 1n 1 2)
ISN 0 on pulse(0 @istep@ @tstep@ 1n 1n 1 2)
@nodesets@
.option rshunt=1e12
.control
tran @tmax@ @tstop@ 0 @tmax@
let vcm = (v(op) + v(on))/2
wrdata step.txt vcm
let npts = length(vcm)
echo "RESULT npts $&npts"
.endc
.end
