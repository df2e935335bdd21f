* stand-in for iref_ctat that settles exponentially after the supply ramp, with V(RCT) set apart in the operating point and the transient
.param running=180n excess=0.5 tau=5u vrct=0.3 vrct_end=0.3
.subckt iref_ctat VDD VSS IOUT PGC RCT SD CG
Bout VDD IOUT I={running * (1 + (time > tramp ? excess * exp(-(time - tramp) / tau) : 0))}
* time is 0 in the operating point and at the start of the transient
Brct RCT VSS V={time > 0 ? vrct_end : vrct}
.ends
