lufmuxbuf channel scan
.include circuits/lufmuxbuf.spice
.include circuits/lufmuxbuf_channel.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* INPUTS THROUGH THE SOURCE RESISTANCE
Vs0 s0 0 0.3
Vs1 s1 0 1.3
Vs2 s2 0 0.7
Vs3 s3 0 1.0
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s2 in2 10k
Rs3 s3 in3 10k

* ENABLE AND ONE-HOT SELECTS, 20 NS BREAK BEFORE MAKE
Ven end 0 PWL(0 0 100n 0 101n {vdd})
Vsel0 sel0d 0 PWL(0 0 1.0u 0 1.001u {vdd} 2.0u {vdd} 2.001u 0)
Vsel1 sel1d 0 PWL(0 0 2.02u 0 2.021u {vdd} 3.02u {vdd} 3.021u 0)
Vsel2 sel2d 0 PWL(0 0 3.04u 0 3.041u {vdd} 4.04u {vdd} 4.041u 0)
Vsel3 sel3d 0 PWL(0 0 4.06u 0 4.061u {vdd} 5.06u {vdd} 5.061u 0)
Ren end en 1k
Rlp 0 lp 1k
Rsel0 sel0d sel0 1k
Rsel1 sel1d sel1 1k
Rsel2 sel2d sel2 1k
Rsel3 sel3d sel3 1k

Xdut in0 in1 in2 in3 sel0 sel1 sel2 sel3 en lp ibias out vdd 0 lufmuxbuf
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(s0) v(s1) v(s2) v(s3) v(en) v(sel0) v(sel1) v(sel2) v(sel3)
tran 1n 5.1u
wrdata scan.dat v(out) v(s0) v(s1) v(s2) v(s3) v(en) v(sel0) v(sel1) v(sel2) v(sel3)
meas tran out0 find v(out) at=1.999u
meas tran out1 find v(out) at=3.019u
meas tran out2 find v(out) at=4.039u
meas tran out3 find v(out) at=5.059u
let err0 = abs(out0 - 0.3)
let err1 = abs(out1 - 1.3)
let err2 = abs(out2 - 0.7)
let err3 = abs(out3 - 1.0)
let err = 1000*max(max(err0, err1), max(err2, err3))
echo "scan_out0_v = $&out0"
echo "scan_out1_v = $&out1"
echo "scan_out2_v = $&out2"
echo "scan_out3_v = $&out3"
echo "err_mv = $&err"
.endc
.end
