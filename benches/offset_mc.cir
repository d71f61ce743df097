* End-of-window output offset under device mismatch (Monte Carlo), zero RF input.
* Same timing as window.cir: EN high from 20 ns, dump 0-100 ns, integrate 100-1050 ns
* (chopper PH: @chop@; outer chopper PHO: 4 centred phases),
* output read at 1049 ns. @nmc@ samples, seed @seed@, kit mismatch sections, bank code @code@.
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
VEN en 0 PWL(0 0 20n 0 20.1n {vdd})
VPH ph 0 PWL(@phpwl@)
VPHO pho 0 PWL(@phopwl@)
@bitsrc@
XDUT vdd vss vip vin op on id en ph pho ibias @bitnodes@ @dutname@
* start value of every npn13G2 self-heating node t (edtil finds the npns by model, on the
* schematic and the extracted netlist alike)
@nodesets@
.option rshunt=1e12
.control
* fixed seed, then a fresh mismatch draw (die) at every reset. No `.option seed`: with it
* every reset re-seeds and redraws the same die (ngspice 45)
setseed @seed@
reset
let run = 0
let vend = vector(@nmc@)
let vmid = vector(@nmc@)
dowhile run < @nmc@
  tran 0.5n 1050n 0 2n
  let vo = v(op) - v(on)
  meas tran v1 find vo at=1049n
  meas tran v2 find vo at=@tmid@
  let vend[run] = v1
  let vmid[run] = v2
  echo "RESULT vend$&run $&v1"
  echo "RESULT vmid$&run $&v2"
  let run = run + 1
  reset
end
.endc
.end
