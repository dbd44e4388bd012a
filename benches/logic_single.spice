* trim search and tester of one channel, for a deck that runs one transient
.param from_logic=1

* clock, reset and start
vclock clock 0 pulse(0 {conditions > 0.5 ? vdd : 1.8} 50n 1n 1n 49n 100n)
vreset reset 0 pwl(0 0 0.2u 0 0.201u {conditions > 0.5 ? vdd : 1.8})
vstart start 0 pwl(0 0 1u 0 1.001u {conditions > 0.5 ? vdd : 1.8} 1.5u {conditions > 0.5 ? vdd : 1.8} 1.501u 0)

xlogic vdd clock reset start out logic_trim logic_sel logic_b4 logic_b3 logic_b2 logic_b1 logic_b0 busy done sdo
+ tester_sel tester_b4 tester_b3 tester_b2 tester_b1 tester_b0 sat preset preset preset preset preset preset trim_logic
vpreset preset 0 0
rlogic_trim logic_trim trim 1
rlogic_sel logic_sel sel 1
rlogic_b4 logic_b4 b4 1
rlogic_b3 logic_b3 b3 1
rlogic_b2 logic_b2 b2 1
rlogic_b1 logic_b1 b1 1
rlogic_b0 logic_b0 b0 1

* busy delayed by 100 ns, for a transient that stops once the search has ended
rbusy_delay busy busy_late 100k
cbusy_delay busy_late 0 1p
