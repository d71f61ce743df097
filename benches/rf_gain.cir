* Conversion gain: differential sine of peak amplitude @amp@ V at @freq@ Hz on the input,
* outputs held at @vout@ V by ideal sources (bench only), chopper phase @ph@.
* Average differential output current i_o (into OP minus into ON) over whole periods.
@libs@
.temp @temp@
@dut@
.param vdd=@vdd@ vicm=@vicm@ amp=@amp@ freq=@freq@
VDD vdd 0 {vdd}
VSS vss 0 0
VIP vip 0 SIN({vicm} {amp/2} {freq})
VIN vin 0 SIN({vicm} {-amp/2} {freq})
IB vdd ibias @ibias@
VID id 0 {vdd}
VEN en 0 {vdd}
VPH ph 0 {@ph@*vdd}
VPHO pho 0 {@pho@*vdd}
@bitsrc@
VOP op 0 @vout@
VON on 0 @vout@
XDUT vdd vss vip vin op on id en ph pho ibias @bitnodes@ @dutname@
* start value of every npn13G2 self-heating node t (edtil finds the npns by model, on the
* schematic and the extracted netlist alike)
@nodesets@
* 1 TOhm from every node to ground: lets the operating point converge (floating
* CMFB sense node while integrating); negligible against the 10 MOhm-class output resistance
.option rshunt=1e12
.control
tran @tstep@ @tstop@ 0 @tstep@
* current the detector pushes into OP minus into ON: positive when v_o = OP - ON rises
let io = i(VOP) - i(VON)
meas tran ioavg avg io from=@t1@ to=@t2@
echo "RESULT io $&ioavg"
.endc
.end
