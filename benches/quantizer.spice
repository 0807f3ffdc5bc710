* bench quantizer, two's complement bits of the held value against vcm at +-1.6 v full scale
* every bit reads 0 while the stand-in tracks, so that the bridges see one edge
* a conversion and not every step of the tracking output. the half code keeps
* each quotient off an integer, where the b-source division rounds down
.subckt quantizer held vcm clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
.func level(x) {max(0, min(65535, floor(x * 20480 + 0.5) + 32768))}
.func digit(x, k) {floor((level(x) + 0.5) / pwr(2, k)) - 2 * floor((level(x) + 0.5) / pwr(2, k + 1))}
bq15 q15 0 v = (v(clk) < {vdd/2}) * (1 - digit(v(held) - v(vcm), 15))
bq14 q14 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 14)
bq13 q13 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 13)
bq12 q12 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 12)
bq11 q11 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 11)
bq10 q10 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 10)
bq9 q9 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 9)
bq8 q8 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 8)
bq7 q7 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 7)
bq6 q6 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 6)
bq5 q5 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 5)
bq4 q4 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 4)
bq3 q3 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 3)
bq2 q2 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 2)
bq1 q1 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 1)
bq0 q0 0 v = (v(clk) < {vdd/2}) * digit(v(held) - v(vcm), 0)
.ends quantizer
