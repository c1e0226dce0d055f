MODISC loop gains with the phase-2 network frozen
.include ../circuits/modisc_core.spice
.include frozen.spice
.param phase1=0
.include stb.control
.end
