.subckt tp_bpf vdd vss vcm quiet in out vbn vbp trim
xnetwork vss vcm quiet in out inn trim normal tp_bpf_network
xamp vdd vss quiet inn out vbn vbp tp_opamp

* r2 return switch drive
xnormalp normal trim vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small logic inverter
xnormaln normal trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ small logic inverter
.ends tp_bpf
