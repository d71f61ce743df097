* Bias point of the detector while integrating: dump 0-20 ns, integrate from 20 ns with
* zero input, nodes read at @tread@ (phase @ph@, bank code @code@)
@libs@
.temp @temp@
@dut@
.param vdd=@vdd@ vicm=@vicm@
VDD vdd 0 {vdd}
VSS vss 0 0
* ideal input drive (LNA stand-in) and reference current: bench only
VIP vip 0 {vicm}
VIN vin 0 {vicm}
IB vdd ibias @ibias@
VID id 0 PWL(0 0 20n 0 20.1n {vdd})
VEN en 0 PWL(0 0 20n 0 20.1n {vdd})
VPH ph 0 {@ph@*vdd}
VPHO pho 0 {@pho@*vdd}
@bitsrc@
XDUT vdd vss vip vin op on id en ph pho ibias @bitnodes@ @dutname@
* 1 TOhm from every node to ground: lets the operating point converge (floating
* CMFB sense node while integrating); negligible against the 10 MOhm-class output resistance
.option rshunt=1e12
.control
tran 0.1n @tread@
let idd = -i(VDD)
meas tran iint avg idd from=@tavg@ to=@tread@
echo "RESULT iint $&iint"
print v(op)[length(v(op))-1] v(on)[length(v(on))-1]
@extra@
.endc
.end
