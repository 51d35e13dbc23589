* skilo multi-modulus divider in XSPICE gates, N = 4M + A, timed as the TSPC cell
.subckt mmd_model ck rstb m3 m2 m1 m0 a1 a0 fdiv

* 4/5 prescaler
* q1 = not(q2 or q3 and mc), q2 = q1 held low by reset, q3 = q2, as in the cell.
* The clock keeps running through reset, so q1 waits high and the first ck edge
* after release raises q2 and with it the counters' clock.
amq [q3 mc] q3mc gate_and
ad1 [q2 q3mc] d1 gate_nor
ad2 [q1 rstb] d2 gate_and
aq1 d1 ck zero zero q1 q1n flop
aq2 d2 ck zero zero q2 q2n flop
aq3 q2 ck zero zero q3 q3n flop
apre q2 pre gate_buffer

* reset state: p = 1 and s = 0, so the first counter edge loads m and a
arst rstb rst gate_inverter

* terminal count p = 1
atc [p3n p2n p1n p0] term gate_and

* program counter, M down to 1
ab2 [p1n p0n] borrow2 gate_and
ab3 [p2n borrow2] borrow3 gate_and
adec1 [p1 p0] dec1 gate_xnor
adec2 [p2 borrow2] dec2 gate_xor
adec3 [p3 borrow3] dec3 gate_xor
xmux3 term m3 dec3 next3 mux
xmux2 term m2 dec2 next2 mux
xmux1 term m1 dec1 next1 mux
xmux0 term m0 p0n next0 mux
ap3 next3 pre zero rst p3 p3n flop
ap2 next2 pre zero rst p2 p2n flop
ap1 next1 pre zero rst p1 p1n flop
ap0 next0 pre rst zero p0 p0n flop

* swallow counter, A down to 0, divide by 5 while s is not 0
amc [s1 s0] mc gate_or
asdec1 [s1 s0] sdec1 gate_xnor
asn1 [mc sdec1] snext1 gate_and
asn0 [mc s0n] snext0 gate_and
xsm1 term a1 snext1 sload1 mux
xsm0 term a0 snext0 sload0 mux
as1 sload1 pre zero rst s1 s1n flop
as0 sload0 pre zero rst s0 s0n flop

* output flop, fdiv = term on the loading edge
afd term pre zero rst fdivq fdivqn flop
abuf fdivq fdiv out_buffer
azero zero low

.model gate_inverter d_inverter rise_delay=@TGATE@ fall_delay=@TGATE@
.model gate_buffer d_buffer rise_delay=@TGATE@ fall_delay=@TGATE@
.model gate_and d_and rise_delay=@TGATE@ fall_delay=@TGATE@
.model gate_or d_or rise_delay=@TGATE@ fall_delay=@TGATE@
.model gate_nor d_nor rise_delay=@TGATE@ fall_delay=@TGATE@
.model gate_xor d_xor rise_delay=@TGATE@ fall_delay=@TGATE@
.model gate_xnor d_xnor rise_delay=@TGATE@ fall_delay=@TGATE@
.model flop d_dff clk_delay=@TFLOP@ set_delay=@TFLOP@ reset_delay=@TFLOP@ rise_delay=1e-12 fall_delay=1e-12
.model out_buffer d_buffer rise_delay=@TOUT@ fall_delay=@TOUT@
.model low d_pulldown
.ends mmd_model

* two-input multiplexer, out = select ? one : other
.subckt mux select one other out
asn select selectn mux_inverter
aone [select one] pickone mux_and
aother [selectn other] pickother mux_and
aor [pickone pickother] out mux_or
.model mux_inverter d_inverter rise_delay=@TGATE@ fall_delay=@TGATE@
.model mux_and d_and rise_delay=@TGATE@ fall_delay=@TGATE@
.model mux_or d_or rise_delay=@TGATE@ fall_delay=@TGATE@
.ends mux
