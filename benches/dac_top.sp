tp_trim: boost of the chosen well above vdd at full code, and the idle well's distance from vdd

* supplies, ramped together
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 10
vtrimsupply trimsupply 0 pwl(0 0 2u {vtrim})
rtrimsupply trimsupply vtrim 10

* core-level drive: bias_ok rises at 4 us, full code on well a at 6 us, then on well b at 26 us
vbias_down bias_down 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
vcode_bar code_bar 0 pwl(0 {vdd} 6u {vdd} 6.001u 0)
vsel_bar sel_bar 0 pwl(0 {vdd} 26u {vdd} 26.001u 0)
xdrive_ok bias_down bias_ok vdd 0 driver
xdrive_sel sel_bar sel vdd 0 driver
xdrive_code code_bar code vdd 0 driver

xdut vdd 0 vtrim bias_ok sel code code code code code wella wellb tp_trim

* the comparator's boosted loads, two a well, as junction and gate load
xload_da vdd vdd vdd wella sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xload_ca vdd vdd vdd wella sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xload_db vdd vdd vdd wellb sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xload_cb vdd vdd vdd wellb sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.subckt driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends driver

.control
set num_threads=1
save v(vdd) v(vtrim) v(wella) v(wellb) v(bias_ok) v(sel) v(code)
tran 10n 46u 0 50n

* each well is read 20 us after its step, some 100 time constants of the string and tree
let boost_a = v(wella) - v(vdd)
let idle_b = v(wellb) - v(vdd)
let boost_b = v(wellb) - v(vdd)
let idle_a = v(wella) - v(vdd)
meas tran well_a avg boost_a from=24u to=25u
meas tran idle_well_b avg idle_b from=24u to=25u
meas tran well_b avg boost_b from=44u to=45u
meas tran idle_well_a avg idle_a from=44u to=45u
echo "boost_v = $&well_a"
echo "boost_v = $&well_b"
let idle_mv_b = 1e3*idle_well_b
let idle_mv_a = 1e3*idle_well_a
echo "idle_mv = $&idle_mv_b"
echo "idle_mv = $&idle_mv_a"
rusage totalcputime
.endc
.end
