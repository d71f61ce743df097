* IR-UWB pulse train (tests/cases/@case@) under mismatch Monte Carlo: 5 bits at 1 Mbps,
* differential input v_i = v(vid) around the input common mode; ID and PH from the stimulus files. End-of-window outputs read at t_bit + @tread@;
* bank code @code@. @nmc@ samples, seed @seed@, kit mismatch sections.
@libs@
.temp @temp@
@dut@
.param vdd=@vdd@ vicm=@vicm@ vlogic=@vdd@
VDD vdd 0 {vdd}
VSS vss 0 0
.include @casedir@/@case@_vid.inc
.include @casedir@/id.inc
.include @casedir@/en.inc
.include @casedir@/ph.inc
.include @casedir@/pho.inc
* ideal differential drive from the stimulus (LNA stand-in): bench only
BIP vip 0 V={vicm} + v(vid)/2
BIN vin 0 V={vicm} - v(vid)/2
IB vdd ibias @ibias@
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
dowhile run < @nmc@
  tran 5p @tstop@ 0 3n
  let vo = v(op) - v(on)
@reads@
  let run = run + 1
  reset
end
.endc
.end
