* trim searches of both channels, for a deck that runs one transient
.param from_logic=1
xlogic vdd clock reset start out_sensing out_reference
+ logic_trim_sensing logic_sel_sensing logic_b4_sensing logic_b3_sensing logic_b2_sensing logic_b1_sensing logic_b0_sensing sat_sensing
+ logic_trim_reference logic_sel_reference logic_b4_reference logic_b3_reference logic_b2_reference logic_b1_reference logic_b0_reference sat_reference
+ trim_pair
rlogic_trim_sensing logic_trim_sensing trim_sensing 1
rlogic_sel_sensing logic_sel_sensing sel_sensing 1
rlogic_b4_sensing logic_b4_sensing b4_sensing 1
rlogic_b3_sensing logic_b3_sensing b3_sensing 1
rlogic_b2_sensing logic_b2_sensing b2_sensing 1
rlogic_b1_sensing logic_b1_sensing b1_sensing 1
rlogic_b0_sensing logic_b0_sensing b0_sensing 1
rlogic_trim_reference logic_trim_reference trim_reference 1
rlogic_sel_reference logic_sel_reference sel_reference 1
rlogic_b4_reference logic_b4_reference b4_reference 1
rlogic_b3_reference logic_b3_reference b3_reference 1
rlogic_b2_reference logic_b2_reference b2_reference 1
rlogic_b1_reference logic_b1_reference b1_reference 1
rlogic_b0_reference logic_b0_reference b0_reference 1

* trim delayed by 100 ns, for a transient that stops once both searches have ended
rtrim_delay_sensing trim_sensing trim_late_sensing 100k
ctrim_delay_sensing trim_late_sensing 0 1p
rtrim_delay_reference trim_reference trim_late_reference 100k
ctrim_delay_reference trim_late_reference 0 1p
