* One integration window of the detector, zero RF input.
* Timing: stack enabled (EN high) 20-1150 ns; dump (ID low) 0-100 ns, integrate 100-1050 ns
* (chopper PH: @chop@; outer chopper PHO: 4 centred phases), dump again 1050-1150 ns, idle (EN low)
* from 1150 ns to 1300 ns.
* A differential test current @itest@ A (ideal, bench only) is pushed into OP and pulled from ON
* during [@ton@, @toff@] to measure the integrator itself: droop (R_o against C) and dump time.
* Bank code @code@.
@libs@
.temp @temp@
@dut@
.param vdd=@vdd@ vicm=@vicm@
VDD vdd 0 {vdd}
VSS vss 0 0
VIP vip 0 {vicm}
VIN vin 0 {vicm}
IB vdd ibias @ibias@
VID id 0 PWL(0 0 100n 0 100.1n {vdd} 1050n {vdd} 1050.1n 0)
VEN en 0 PWL(0 0 20n 0 20.1n {vdd} 1150n {vdd} 1150.1n 0)
VPH ph 0 PWL(@phpwl@)
VPHO pho 0 PWL(@phopwl@)
@bitsrc@
ITP 0 op PWL(0 0 @ton@ 0 {@ton@+0.1n} @itest@ @toff@ @itest@ {@toff@+0.1n} 0)
ITN on 0 PWL(0 0 @ton@ 0 {@ton@+0.1n} @itest@ @toff@ @itest@ {@toff@+0.1n} 0)
XDUT vdd vss vip vin op on id en ph pho ibias @bitnodes@ @dutname@
* start value of every npn13G2 self-heating node t (edtil finds the npns by model, on the
* schematic and the extracted netlist alike)
@nodesets@
* 1 TOhm from every node to ground: operating-point aid, negligible against R_o
.option rshunt=1e12
.control
tran 0.2n 1300n 0 1n
let vo = v(op) - v(on)
let idd = -i(VDD)
* start slope (200-300 ns) and end of window (1049 ns)
meas tran v200 find vo at=200n
meas tran v300 find vo at=300n
meas tran vend find vo at=1049n
echo "RESULT v200 $&v200"
echo "RESULT v300 $&v300"
echo "RESULT vend $&vend"
* dump: first time |vo| falls below 1 % of vend after ID falls at 1050 ns
let vabs = abs(vo)
let lim = 0.01*abs(vend)
meas tran tdump when vabs=lim fall=1 from=1050n
echo "RESULT tdump $&tdump"
meas tran vpost find vo at=1149n
echo "RESULT vpost $&vpost"
* supply current: integrating (400-1000 ns) and idle (1200-1300 ns)
meas tran iint avg idd from=400n to=1000n
meas tran iidle avg idd from=1200n to=1300n
echo "RESULT iint $&iint"
echo "RESULT iidle $&iidle"
* every npn13G2's collector-emitter voltage (vce<k> = v(collector) - v(emitter), the
* npns found by connectivity): max over the run, min while integrating (400-1000 ns)
@vce@
wrdata window.txt vo
.endc
.end
