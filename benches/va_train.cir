* The Verilog-A model of @dutname@ (compiled by openvaf to @osdi@) on the pulse train
* tests/cases/@case@; end-of-window outputs read at t_bit + @tread@ as in train.cir.
.param vdd=@vdd@ vicm=@vicm@ vlogic=@vdd@
VDD vdd 0 {vdd}
VSS vss 0 0
.include @casedir@/@case@_vid.inc
.include @casedir@/id.inc
.include @casedir@/en.inc
.include @casedir@/ph.inc
.include @casedir@/pho.inc
BIP vip 0 V={vicm} + v(vid)/2
BIN vin 0 V={vicm} - v(vid)/2
IB vdd ibias @ibias@
@bitsrc@
NDUT vdd vss vip vin op on id en ph pho ibias @bitnodes@ edmodel @params@
.model edmodel @dutname@
.control
pre_osdi @osdi@
tran 5p @tstop@ 0 1n
let vo = v(op) - v(on)
@reads@
.endc
.end
