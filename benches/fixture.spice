* Bench around the whole filter: supplies, bias current, clock driver, source resistance and ADC replica
.include ../circuits/modisc_core.spice
.include ../circuits/modisc.spice

* The deck supplies vdd, which feeds only the IP, so i(vdd) is the filter's own current. Bench parts use vddb.
* VCM through vcm_ohms from the deck's vcmsrc
.param vcm_ohms=100
rcm vcmsrc vcm {vcm_ohms}
ibias vddb ibias 2u

* clock from a bench inverter with real edges, CLK high in the first half of each microsecond and held high
* until clk_at
.param clk_at=0
vclock clkin 0 pulse(0 {vdd} {clk_at + 0.5u} 2n 2n 0.498u 1u)
xclkn clk clkin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclkp clk clkin vddb vddb sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PD through a bench inverter pair, high from pd_rise to pd_fall; decks that pulse it set both after this include
.param pd_rise=1 pd_fall=2
vpdin pdin 0 pwl(0 0 {pd_rise} 0 {pd_rise + 2n} {vdd} {pd_fall} {vdd} {pd_fall + 2n} 0)
xpdbn pdbench pdin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbp pdbench pdin vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdn pd pdbench 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdp pd pdbench vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input through 1 kohm per side
rinp sigp inp 1k
rinn sign inn 1k

* trim pins at the code given by the parameter code
vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}

xdut vdd 0 inp inn outp outn vcm ibias clk pd trim0 trim1 trim2 trim3 trim4 smp smpb modisc

* ADC replica: sampling switch and 1 pF per side, opened by SMP
xrepp outp repp smp smpb vddb 0 modisc_tgate
xrepn outn repn smp smpb vddb 0 modisc_tgate
xcrepp repp 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrepn repn 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
