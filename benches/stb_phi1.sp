MODISC loop gains with the phase-1 network frozen
.include ../circuits/modisc_core.spice
.include frozen.spice
.param phase1=1
.include stb.control
.end
