* bench parts: logic buffer and transducer model

.subckt logic_buffer A Y VDD VSS
XN1 mid A VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends logic_buffer

* 6 kohm, 0.75 mH and 5 pF in series, 10 pF across
.subckt transducer T VSS
Rm T m1 6k
Lm m1 m2 0.75m
Cm m2 VSS 5p
Cp T VSS 10p
.ends transducer

* the noise bench's transducer: its resistor is noiseless
.subckt transducer_quiet T VSS
Rm T m1 6k noisy=0
Lm m1 m2 0.75m
Cm m2 VSS 5p
Cp T VSS 10p
.ends transducer_quiet
