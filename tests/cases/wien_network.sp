Wien network of Example 1.5 in an AC sweep

* Take C = 0.01 uF and R = 1 / (2 pi 5 kHz C) from Equation (1.22)
.param cap = 0.01u
.param res = {1 / (2 * 3.141592653589793 * 5k * cap)}

* drive vo and read v+ across the shunt arm
vo vo 0 dc 0 ac 1
ra vo mid {res}
ca mid vp {cap}
rb vp 0 {res}
cb vp 0 {cap}

.control
set num_threads=1

* sweep 20 points a decade around 5 kHz
ac dec 20 200 120k
let hertz = real(frequency)
let beta_real = real(v(vp))
let beta_imag = imag(v(vp))
wrdata wien_beta.txt hertz beta_real beta_imag
let points = length(frequency)
echo points = $&points
quit
.endc
.end
