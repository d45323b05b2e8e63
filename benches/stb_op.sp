lufmuxbuf follower operating point, device internals
.include circuits/lufmuxbuf_core.spice
.include circuits/lufmuxbuf_channel.spice
.param lp=0

Vdd vdd 0 {vdd}
Bref vdd ibias I = 10u*tanh(max(v(vdd,ibias),0)/0.05)

* FOUR CHANNELS ON THE BUS, CH0 AT VIN
Vs0 s0 0 {vin}
Vs1 s1 0 0.8
Rs0 s0 in0 10k
Rs1 s1 in1 10k
Rs2 s1 in2 10k
Rs3 s1 in3 10k
Ven end 0 {vdd}
Ren end en 1k
Vlp lpd 0 {lp*vdd}
Rlp lpd lp 1k
Rsel0 end sel0 1k
Rsel1 0 sel1 1k
Rsel2 0 sel2 1k
Rsel3 0 sel3 1k
Xch0 in0 bus sel0 en vdd 0 lufmuxbuf_channel
Xch1 in1 bus sel1 en vdd 0 lufmuxbuf_channel
Xch2 in2 bus sel2 en vdd 0 lufmuxbuf_channel
Xch3 in3 bus sel3 en vdd 0 lufmuxbuf_channel
Xwires bus out 0 lufmuxbuf_wires                  ; the top level's wire loads

* FOLLOWER CLOSED AT INN
Xcore bus fb out ibias en lp vdd 0 lufmuxbuf_core
XCload out 0 cap_cmim w=38.47u l=38.47u           ; 2.22 pF, never below 2 pF at bcs
Vprobe out fb dc 0

.control
set num_threads=1
op

* Device internals are read by instance name, so this bench runs on the schematic only.
let gm6 = @n.xcore.xamp.xm6.nsg13_hv_nmos[gm]
let rzgm6 = gm6/@n.xcore.xamp.xmz.nsg13_hv_nmos[gds]
let m6_margin = @n.xcore.xamp.xm6.nsg13_hv_nmos[vds] - @n.xcore.xamp.xm6.nsg13_hv_nmos[vdss]
let pair_margin = @n.xcore.xamp.xm1.nsg13_hv_pmos[vds] - @n.xcore.xamp.xm1.nsg13_hv_pmos[vdss]
let tail_margin = @n.xcore.xamp.xmt.nsg13_hv_pmos[vds] - @n.xcore.xamp.xmt.nsg13_hv_pmos[vdss]
let mirror_margin = @n.xcore.xamp.xm4.nsg13_hv_nmos[vds] - @n.xcore.xamp.xm4.nsg13_hv_nmos[vdss]
let unit_margin = @n.xcore.xbias.xmn1.nsg13_hv_nmos[vds] - @n.xcore.xbias.xmn1.nsg13_hv_nmos[vdss]
let reference_margin = @n.xcore.xbias.xmp1.nsg13_hv_pmos[vds] - @n.xcore.xbias.xmp1.nsg13_hv_pmos[vdss]
let load_margin = @n.xcore.xamp.xm7.nsg13_hv_pmos[vds] - @n.xcore.xamp.xm7.nsg13_hv_pmos[vdss]
let gm6_ms = 1000*gm6
echo "gm6_ms = $&gm6_ms"
echo "rz_gm6 = $&rzgm6"
echo "m6_margin_v = $&m6_margin"
echo "pair_margin_v = $&pair_margin"
echo "tail_margin_v = $&tail_margin"
echo "mirror_margin_v = $&mirror_margin"
echo "unit_margin_v = $&unit_margin"
echo "reference_margin_v = $&reference_margin"
echo "load_margin_v = $&load_margin"
.endc
.end
