.subckt clockgen vdd vss clk run cmp p pb q qb bl br go

* LOCAL GATES
.subckt inv a y vdd vss wn=0.15u wp=0.3u nlength=0.13u plength=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l={nlength}
xp y a vdd vdd sg13_lv_pmos w={wp} l={plength}
.ends

.subckt nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.3u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

.subckt nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=0.6u l=0.13u
.ends

.subckt tgate a y on off vdd vss
xn y on a vss sg13_lv_nmos w=0.15u l=0.13u
xp y off a vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

* Resettable latch, open while on is high, with y as the inverted data
.subckt latch d y on off rstb vdd vss
xin d x on off vdd vss tgate
xstore x rstb y vdd vss nand2
xfb y back vdd vss inv
xhold back x off on vdd vss tgate
.ends

* Double-edge flip-flop, one latch per clock level
.subckt detff d q high highb low lowb rstb vdd vss
xrise d yrise low lowb rstb vdd vss latch
xfall d yfall high highb rstb vdd vss latch
xselr yrise m high highb vdd vss tgate
xself yfall m low lowb vdd vss tgate
xout m q vdd vss inv
.ends

* Slow inverter
* A current-starved inverter: the long devices at the rails set the delay and the input sees
* only short devices, so its edges do not kick the slow output past the rails. The gate
* capacitors on the output, one for each level, set the slope. Weak long-channel inverters
* in this place stalled the transient solver.
.subckt slow a y vdd vss
xps top vss vdd vdd sg13_lv_pmos w=0.3u l=4u
xp y a top vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a bottom vss sg13_lv_nmos w=0.3u l=0.13u
xns bottom vdd vss vss sg13_lv_nmos w=0.3u l=10u
xload y vss vss vss sg13_lv_nmos w=2u l=2u
xloadp y vdd vdd vdd sg13_lv_pmos w=2u l=2u
.ends

* Short current-starved inverter for the clock delay
.subckt lag a y vdd vss
xps top vss vdd vdd sg13_lv_pmos w=0.3u l=1.6u
xp y a top vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a bottom vss sg13_lv_nmos w=0.3u l=0.13u
xns bottom vdd vss vss sg13_lv_nmos w=0.3u l=4u
xload y vss vss vss sg13_lv_nmos w=2u l=1u
xloadp y vdd vdd vdd sg13_lv_pmos w=2u l=1u
.ends

* Edge restorer behind a slow chain
* Both stages are plain inverters. A narrow long-channel first stage, tried for a mid-rail
* threshold, stalled the transient solver on the slow ramp.
.subckt sharp a y vdd vss
x1 a mid vdd vss inv wn=0.3u wp=0.6u
x2 mid y vdd vss inv
.ends

* INPUT BUFFERS
* The clock stops at the first gate while run is low, so nothing toggles in power-down.
xclk1 clk run ckn vdd vss nand2
xclk2 ckn ck vdd vss inv wn=0.3u wp=0.6u
xclk3 ck ckb vdd vss inv wn=0.3u wp=0.6u
xrun1 run runb vdd vss inv
xrun2 runb rstb vdd vss inv
xcmp1 cmp cmpb vdd vss inv
xcmp2 cmpb cmpin vdd vss inv

* SAMPLES
xs cmpin s ck ckb ckb ck rstb vdd vss detff
xsp s sp ck ckb ckb ck rstb vdd vss detff

* PHASE
* The phase flip-flop runs on a copy of the clock delayed by about 1 ns, so the sample taken at an edge has settled before it can toggle the phase.
xckd1 ck ckd0 vdd vss lag
xckd2 ckd0 ckd1 vdd vss lag
xckd3 ckd1 ckdw vdd vss inv wn=0.3u wp=0.6u
xckd5 ckdw ckd vdd vss inv wn=0.3u wp=0.6u
xckd6 ckd ckdr vdd vss inv wn=0.3u wp=0.6u

* NON-OVERLAPPING PHASE CLOCK
* The phase flip-flop loops its output back to its input, so its two latches must never be
* open together. Each level waits for the other to close through two inverters.
xhigh ckdr lowd high vdd vss nor2
xlow ckd highd low vdd vss nor2
xhighb high highb vdd vss inv wn=0.3u wp=0.6u
xhighd highb highd vdd vss inv
xlowb low lowb vdd vss inv wn=0.3u wp=0.6u
xlowd lowb lowd vdd vss inv

xtog s sp togb vdd vss nand2
xtogi togb tog vdd vss inv
xphi phase phaseb vdd vss inv
xkeep phase next togb tog vdd vss tgate
xflip phaseb next tog togb vdd vss tgate
xphase next phase high highb low lowb rstb vdd vss detff

* BOOSTER NON-OVERLAP
* Each side waits for the other through four slow inverters. The gap is set by this count, and
* each booster input now leads and trails its plate by 1.0 to 2.0 ns over the corners.
* The gap is set by this count, which must stay even and about twice the plate delay count.
xphb phase phaseb2 vdd vss inv
xnl phaseb2 brd blset vdd vss nand2
xnr phase bld brset vdd vss nand2
xdl1 blset bl1 vdd vss slow
xdl2 bl1 bl2 vdd vss slow
xdl3 bl2 bl3 vdd vss slow
xdl4 bl3 bl4 vdd vss slow
xdl5 bl4 bld vdd vss sharp
xdr1 brset br1 vdd vss slow
xdr2 br1 br2 vdd vss slow
xdr3 br2 br3 vdd vss slow
xdr4 br3 br4 vdd vss slow
xdr5 br4 brd vdd vss sharp

* PLATE DELAY
* Two slow inverters put the plates behind the raised booster input.
xdz1 phase z1 vdd vss slow
xdz2 z1 z2 vdd vss slow
xdz3 z2 z vdd vss sharp
xzt z zt vdd vss vdd vss tgate
xzb z zb vdd vss inv

* RUN GATING
* Plates wait for the delayed run and drop with run itself, while the booster inputs follow run at once and drop after the delay.
xdrun1 rstb run1 vdd vss slow
xdrun2 run1 run2 vdd vss slow
xdrun3 run2 rund vdd vss sharp
xrq rstb rund runqb vdd vss nand2
xrqi runqb runq vdd vss inv wn=0.3u wp=0.6u
xrb rstb rund runbb vdd vss nor2
xrbi runbb runb2 vdd vss inv

* OUTPUTS
* Both plate pairs come from the same delayed phase, so stage 1 switches together with stage 2.
xop zt runq pn vdd vss nand2
xopb zb runq pbn vdd vss nand2
xoq zt runq qn vdd vss nand2
xoqb zb runq qbn vdd vss nand2
xop2 pn p vdd vss inv wn=0.5u wp=1u
xopb2 pbn pb vdd vss inv wn=0.5u wp=1u
xoq2 qn q vdd vss inv wn=0.5u wp=1u
xoqb2 qbn qb vdd vss inv wn=0.5u wp=1u

xobl blset runb2 bln2 vdd vss nand2
xobr brset runb2 brn2 vdd vss nand2
xobl2 bln2 bl vdd vss inv wn=0.5u wp=1u
xobr2 brn2 br vdd vss inv wn=0.5u wp=1u

xgo1 s gon vdd vss inv
xgo2 gon go vdd vss inv wn=0.5u wp=1u
.ends
