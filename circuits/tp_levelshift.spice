.subckt tp_levelshift vdd vss vtrim a hold q qb

* input inverter, core domain
xinput_p abar a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, drives two gates
xinput_n abar a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* cross-coupled pair on the trim rail
xpull_q q qb vtrim vtrim sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so a 1.75 v gate on the pull-down wins at ss
xpull_qb qb q vtrim vtrim sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, as above

* pull-downs
xdown_q q abar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about ten times the pull-up at 1.75 v gate drive
xdown_qb qb a enable vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wider, it has the hold device in series
xenable enable holdbar vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ opens the qb pull-down while held

* hold clamp, trim domain
* hold forces q low and qb to the trim rail, which is code 0 with the ties on. It must work with vdd at 0 v,
* so every device here is on the trim rail or its ground.
xclamp q hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as strong as the q pull-down
xhold_p holdbar hold vtrim vtrim sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xhold_n holdbar hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
.ends tp_levelshift
