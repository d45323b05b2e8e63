rc steps standing in for the buffer output after a channel switch
.param taurise=50n taufall=20n

* SELECTS
* Break-before-make with a 20 ns gap. Each rising select crosses its midpoint
* exactly where the output step below starts.
Vsel0 sel0 0 pwl(0 3.3 99.5n 3.3 100.5n 0 1139.5n 0 1140.5n 3.3)
Vsel1 sel1 0 pwl(0 0 119.5n 0 120.5n 3.3 1119.5n 3.3 1120.5n 0)

* RISING STEP
Vup up 0 pwl(0 0.3 120n 0.3 120.001n 1.3)
Rup up rise 1k
Cup rise 0 {taurise/1k}

* FALLING STEP
Vdown down 0 pwl(0 1.3 1140n 1.3 1140.001n 0.3)
Rdown down fall 1k
Cdown fall 0 {taufall/1k}

* OUTPUT
* out = v(rise) + v(fall) - 1.3, which is 0.3 V before the first step
Erise sum1 0 rise 0 1
Efall sum2 sum1 fall 0 1
Voffset sum2 out dc 1.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2140n 0 0.1n
wrdata settle.dat v(out) v(sel0) v(sel1)
.endc
.end
