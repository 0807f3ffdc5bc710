* bench quantizer, two's complement bits of the held value against vcm at +-1.6 v full scale
* the code is formed once, on node level, and every bit reads 0 while the
* stand-in tracks, so that the bridges see one edge a conversion and not every
* step of the tracking output. level carries half a code, which keeps each
* quotient off an integer, where the b-source division rounds down
.subckt quantizer held vcm clk q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
blevel level 0 v = (v(clk) < {vdd/2}) * (max(0, min(65535, floor((v(held) - v(vcm)) * 20480 + 0.5) + 32768)) + 0.5)
bq15 q15 0 v = (v(clk) < {vdd/2}) * (1 - floor(v(level) / 32768))
bq14 q14 0 v = floor(v(level) / 16384) - 2 * floor(v(level) / 32768)
bq13 q13 0 v = floor(v(level) / 8192) - 2 * floor(v(level) / 16384)
bq12 q12 0 v = floor(v(level) / 4096) - 2 * floor(v(level) / 8192)
bq11 q11 0 v = floor(v(level) / 2048) - 2 * floor(v(level) / 4096)
bq10 q10 0 v = floor(v(level) / 1024) - 2 * floor(v(level) / 2048)
bq9 q9 0 v = floor(v(level) / 512) - 2 * floor(v(level) / 1024)
bq8 q8 0 v = floor(v(level) / 256) - 2 * floor(v(level) / 512)
bq7 q7 0 v = floor(v(level) / 128) - 2 * floor(v(level) / 256)
bq6 q6 0 v = floor(v(level) / 64) - 2 * floor(v(level) / 128)
bq5 q5 0 v = floor(v(level) / 32) - 2 * floor(v(level) / 64)
bq4 q4 0 v = floor(v(level) / 16) - 2 * floor(v(level) / 32)
bq3 q3 0 v = floor(v(level) / 8) - 2 * floor(v(level) / 16)
bq2 q2 0 v = floor(v(level) / 4) - 2 * floor(v(level) / 8)
bq1 q1 0 v = floor(v(level) / 2) - 2 * floor(v(level) / 4)
bq0 q0 0 v = floor(v(level)) - 2 * floor(v(level) / 2)
.ends quantizer
