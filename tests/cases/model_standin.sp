model stand-in: the probed receive path built from ideal elements with known values

.include @ROOT@/benches/parts.spice

.subckt preamp IN_PORT VOUT_PORT
Vprobe_in IN_PORT IN 0
Vprobe_feedback IN FEEDBACK_IN 0
Rfeedback FEEDBACK_IN FEEDBACK_OUT 100k
Cfeedback FEEDBACK_IN FEEDBACK_OUT 0.1p
Vprobe_return FEEDBACK_OUT VOUT 0
Vprobe_gate IN GATE_IN 0
Cgate GATE_IN 0 0.8p
Cgate_source GATE_IN SOURCE 0.3p
Gn AMPLIFIER_OUT 0 GATE_IN 0 8m
Gn_out AMPLIFIER_OUT 0 AMPLIFIER_OUT 0 20u
Gp SOURCE AMPLIFIER_OUT SOURCE GATE_IN 3m
Gp_out SOURCE AMPLIFIER_OUT SOURCE AMPLIFIER_OUT 100u
Csource SOURCE 0 300p
Cdrain AMPLIFIER_OUT 0 0.1p
Vprobe_amp AMPLIFIER_OUT VOUT 0
Cwire_in IN 0 20f
Cwire_out VOUT 0 20f
Vprobe_out VOUT VOUT_PORT 0
.ends preamp

.subckt channel OUT VOUT
Rswitch OUT FOOT 50
Cswitch_in OUT 0 3.5p
Cswitch_foot FOOT 0 1.1p
xpre FOOT VOUT preamp
.ends channel

Xdut out vout channel
Vprobe_transducer out transducer 0
Xtransducer transducer 0 transducer
Cload vout 0 3p
Iecho 0 out dc 0 ac 1
Itest 0 vout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
@SWEEPS@
.endc

.end
