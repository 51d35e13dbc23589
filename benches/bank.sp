bank bench: capacitance per unit, segment carries and switch losses at 2.94 GHz
.csparam high={vdd}

* Supplies and tuning
Vreg regulated 0 1.5
Rreg regulated vreg 1
Vtune tune 0 0.85
Rtune tune vctrl 5k

* Differential drive at the tank's common mode
Vp tp 0 dc 0.75 ac 0.5
Vn tn 0 dc 0.75 ac 0.5 180

Xbank tp tn vctrl vreg 0 t6 t5 t4 t3 t2 t1 t0 b2 b1 b0 bank

* Code bits from 1.8 V logic
Vt6 s6 0 0
Vt5 s5 0 0
Vt4 s4 0 0
Vt3 s3 0 0
Vt2 s2 0 0
Vt1 s1 0 0
Vt0 s0 0 0
Vb2 r2 0 0
Vb1 r1 0 0
Vb0 r0 0 0
Rt6 s6 t6 1k
Rt5 s5 t5 1k
Rt4 s4 t4 1k
Rt3 s3 t3 1k
Rt2 s2 t2 1k
Rt1 s1 t1 1k
Rt0 s0 t0 1k
Rb2 r2 b2 1k
Rb1 r1 b1 1k
Rb0 r0 b0 1k

.control
option klu
let omega = 2 * pi * 2.94e9
echo "code c_ff" > bank_caps.txt

* Code 0
ac lin 1 2.94e9 2.94e9
let code = 0
let c_ff = imag(vn#branch - vp#branch) / 2 / omega * 1e15
echo "$&code $&c_ff" >> bank_caps.txt

* Code 1, the least bit alone
alter vb0 dc = $&high
ac lin 1 2.94e9 2.94e9
let code = 1
let c_ff = imag(vn#branch - vp#branch) / 2 / omega * 1e15
echo "$&code $&c_ff" >> bank_caps.txt

* Code 7, every binary bit
alter vb1 dc = $&high
alter vb2 dc = $&high
ac lin 1 2.94e9 2.94e9
let code = 7
let c_ff = imag(vn#branch - vp#branch) / 2 / omega * 1e15
echo "$&code $&c_ff" >> bank_caps.txt

* Segments in thermometer order (t0 first), binary bits off then on
* Codes 8, 15, 16, 23 and so on up to 56 and 63
foreach index 0 1 2 3 4 5 6
  foreach name vb2 vb1 vb0
    alter $name dc = 0
  end
  alter vt$index dc = $&high
  ac lin 1 2.94e9 2.94e9
  let code = 8 * ($index + 1)
  let c_ff = imag(vn#branch - vp#branch) / 2 / omega * 1e15
  echo "$&code $&c_ff" >> bank_caps.txt

  foreach name vb2 vb1 vb0
    alter $name dc = $&high
  end
  ac lin 1 2.94e9 2.94e9
  let code = 8 * ($index + 1) + 7
  let c_ff = imag(vn#branch - vp#branch) / 2 / omega * 1e15
  echo "$&code $&c_ff" >> bank_caps.txt
end

* Code 63 at both ends of the window
alter vtune dc = 0.5
ac lin 1 2.94e9 2.94e9
alter vtune dc = 1.2
ac lin 1 2.94e9 2.94e9

* ac1, ac2, ac4 and ac17 hold codes 0, 1, 8 and 63 at 0.85 V, ac18 and ac19 code 63 at 0.5 and 1.2 V
let y0 = (ac1.vn#branch - ac1.vp#branch) / 2
let y1 = (ac2.vn#branch - ac2.vp#branch) / 2
let y8 = (ac4.vn#branch - ac4.vp#branch) / 2
let y63 = (ac17.vn#branch - ac17.vp#branch) / 2
let y63low = (ac18.vn#branch - ac18.vp#branch) / 2
let y63high = (ac19.vn#branch - ac19.vp#branch) / 2

let c0 = imag(y0) / omega
let unit = (imag(y63) - imag(y0)) / omega / 63
let lsb = (imag(y1) - imag(y0)) / omega
let segment = (imag(y8) - imag(y0)) / omega
let q0 = imag(y0) / real(y0)
let q63 = imag(y63) / real(y63)
let segment_ohm = real(1 / (y8 - y0))
let segment_q = imag(y8 - y0) / real(y8 - y0)
let swing = (imag(y63low) - imag(y63high)) / omega

let c0_ff = c0 * 1e15
let unit_ff = unit * 1e15
let lsb_ff = lsb * 1e15
let segment_ff = segment * 1e15
let varactor_ff = swing * 1e15
echo "c0_ff = $&c0_ff"
echo "unit_ff = $&unit_ff"
echo "lsb_ff = $&lsb_ff"
echo "segment_ff = $&segment_ff"
echo "segment_ohm = $&segment_ohm"
echo "segment_q = $&segment_q"
echo "q_code0 = $&q0"
echo "q_code63 = $&q63"
echo "varactor_ff = $&varactor_ff"
.endc
.end
