* trim search and tester of one channel, for a deck that runs one transient
.param from_logic=1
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
