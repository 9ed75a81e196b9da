.subckt clockgen vdd vss clk run byp bias_en cmp p pb q qb bl br bsw

* GATES
* PMOS devices in the logic are 0.18 um long, which cuts their leakage at the fast corner to a third.
.subckt inv a y vdd vss wn=0.15u wp=0.3u nlength=0.13u plength=0.18u
xn y a vss vss sg13_lv_nmos w={wn} l={nlength}
xp y a vdd vdd sg13_lv_pmos w={wp} l={plength}
xw y vss cparasitic c=1f
.ends

.subckt nand2 a b y vdd vss wn=0.3u wp=0.3u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.18u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.18u
xw y vss cparasitic c=1f
xwm mid vss cparasitic c=5f
.ends

.subckt nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.15u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb mid b vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xpa y a mid vdd sg13_lv_pmos w=0.3u l=0.18u
xw y vss cparasitic c=1f
xwm mid vss cparasitic c=5f
.ends

* y = not((a1 or a2) and b)
.subckt oai21 a1 a2 b y vdd vss wn=0.3u wp=0.3u
xn1 y a1 mid vss sg13_lv_nmos w={wn} l=0.13u
xn2 y a2 mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.18u
xp2 top a2 vdd vdd sg13_lv_pmos w={wp} l=0.18u
xp1 y a1 top vdd sg13_lv_pmos w={wp} l=0.18u
xw y vss cparasitic c=1f
xwm mid vss cparasitic c=5f
xwt top vss cparasitic c=5f
.ends

* y = not((a1 and a2) or b)
.subckt aoi21 a1 a2 b y vdd vss
xn1 y a1 mid vss sg13_lv_nmos w=0.3u l=0.13u
xn2 mid a2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpb top b vdd vdd sg13_lv_pmos w=0.3u l=0.18u
xp1 y a1 top vdd sg13_lv_pmos w=0.3u l=0.18u
xp2 y a2 top vdd sg13_lv_pmos w=0.3u l=0.18u
xw y vss cparasitic c=1f
xwm mid vss cparasitic c=5f
xwt top vss cparasitic c=5f
.ends

.subckt tgate a y on off vdd vss
xn a on y vss sg13_lv_nmos w=0.15u l=0.13u
xp a off y vdd sg13_lv_pmos w=0.15u l=0.18u
.ends

* LATCHES
* Each latch is open while on is high and drives y with the inverse of what it holds.
.subckt latch d y on off vdd vss
xin d x on off vdd vss tgate
xfwd x y vdd vss inv
xback y back vdd vss inv
xhold back x off on vdd vss tgate
xwx x vss cparasitic c=2f
xwb back vss cparasitic c=1f
.ends

* y is forced high while rstb is low
.subckt latchr d y on off rstb vdd vss
xin d x on off vdd vss tgate
xfwd x rstb y vdd vss nand2
xback y back vdd vss inv
xhold back x off on vdd vss tgate
xwx x vss cparasitic c=2f
xwb back vss cparasitic c=1f
.ends

* y is forced low while rst is high
.subckt latchs d y on off rst vdd vss
xin d x on off vdd vss tgate
xfwd x rst y vdd vss nor2
xback y back vdd vss inv
xhold back x off on vdd vss tgate
xwx x vss cparasitic c=2f
xwb back vss cparasitic c=1f
.ends

* DOUBLE-EDGE REGISTERS
* One latch for each clock level and a multiplexer that passes the closed one, so m carries
* the inverse of d as sampled at the last edge of either sense.
.subckt det d m ck ckb vdd vss
xlow d ylow ckb ck vdd vss latch
xhigh d yhigh ck ckb vdd vss latch
xsell ylow m ck ckb vdd vss tgate
xselh yhigh m ckb ck vdd vss tgate
xwm m vss cparasitic c=2f
.ends

.subckt detr d m ck ckb rstb vdd vss
xlow d ylow ckb ck rstb vdd vss latchr
xhigh d yhigh ck ckb rstb vdd vss latchr
xsell ylow m ck ckb vdd vss tgate
xselh yhigh m ckb ck vdd vss tgate
xwm m vss cparasitic c=2f
.ends

.subckt dets d m ck ckb rst vdd vss
xlow d ylow ckb ck rst vdd vss latchs
xhigh d yhigh ck ckb rst vdd vss latchs
xsell ylow m ck ckb vdd vss tgate
xselh yhigh m ckb ck vdd vss tgate
xwm m vss cparasitic c=2f
.ends

* INTERVAL TIMER
* While c is high, node top falls through an rhigh string and db falls when the booster delay
* has run out. gb falls a refill time after db, when a weak PMOS has charged a MOS capacitor,
* so the part of the gap after the input switch turns on follows PMOS drive, as the refill
* through that switch does. Both flags return high as soon as c falls.
* The delay is taken from a plain ratioed stage at tap. It has no positive feedback, because a
* latching detector flipped with picosecond time constants on a slow input, which stopped the
* transient solver.
.subckt timer c gb db vdd vss
xcb c cb vdd vss inv
xpre top c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xr1 top tap vss rhigh w=0.5u l=14u b=9
xr2 tap far vss rhigh w=0.5u l=9u b=9
xsw far c vss vss sg13_lv_nmos w=0.3u l=0.13u
xwt top vss cparasitic c=3f
xwd tap vss cparasitic c=2f
xwf far vss cparasitic c=1f

xgup ramp db vdd vdd sg13_lv_pmos w=0.15u l=2u             $ 8.5 to 13 ns from db to gb at the corners and crossings
xgrst ramp db vss vss sg13_lv_nmos w=0.3u l=0.13u
xgcap vss ramp vss vss sg13_lv_nmos w=2.5u l=2.5u
xginv ramp gb vdd vss inv wn=0.15u wp=0.15u nlength=0.3u plength=0.3u

xddet ddone tap vss vss sg13_lv_nmos w=0.15u l=0.13u
xdsw dsup cb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xdload ddone tap dsup vdd sg13_lv_pmos w=0.15u l=0.5u
xdrst ddone cb vss vss sg13_lv_nmos w=0.15u l=0.13u
xdinv ddone db vdd vss inv wn=0.15u wp=0.15u nlength=0.3u plength=0.3u
xwds dsup vss cparasitic c=1f
xwdd ddone vss cparasitic c=5f
.ends

* INPUTS
* The clock stops at the first gate while run is low, so nothing toggles in power-down.
xckg clk run ckn vdd vss nand2
xck ckn ck vdd vss inv wn=0.3u wp=0.6u
xckb ck ckb vdd vss inv wn=0.3u wp=0.6u
xrun1 run runb vdd vss inv
xrun2 runb rstb vdd vss inv
xcmp cmp cmpb vdd vss inv
xwck ck vss cparasitic c=4f
xwckb ckb vss cparasitic c=3f
xwclk clk vss cparasitic c=5f
xwrun run vss cparasitic c=5f
xwcmp cmp vss cparasitic c=5f

* SAMPLE
xsample cmpb s ck ckb vdd vss det
xsb s sb vdd vss inv

* STATE CLOCK
* The state registers run about 2 ns behind the sample, so s has settled when they close.
* The delay is an rhigh into a gate, since long-channel inverters in this place were kicked
* 0.2 V past the rails by the clock edge at their input.
xdl1 ck dl1 vdd vss inv
xdlr dl1 dl2 vss rhigh w=0.5u l=20u b=4
xdlc dl2 vss cparasitic c=3f
xdl2 dl2 dl3 vdd vss inv nlength=0.3u plength=0.3u
xdl3 dl3 ckdb vdd vss inv wn=0.3u wp=0.6u
xdl4 ckdb ckd vdd vss inv wn=0.3u wp=0.6u
xwckd ckd vss cparasitic c=4f
xwckdb ckdb vss cparasitic c=4f

* ENABLE
* Two falling-edge stages, so en rises at a falling edge that follows a whole high phase of
* the clock, wherever run was released. The stages are cleared only once bias_en is low as
* well: through a power-down entry the clock is stopped and stage 1 keeps its last phase, so
* its flying nodes stay charged and a re-enable starts from where the run stopped.
xoff1 run bias_en offb vdd vss nor2
xoff2 offb holdoff vdd vss inv
xen1 vdd en1b ckd ckdb holdoff vdd vss latchr
xen2 en1b en2 ckdb ckd offb vdd vss latchs
xen3 en2 en3b ckd ckdb holdoff vdd vss latchr
xen4 en3b en ckdb ckd offb vdd vss latchs
xenb en enb vdd vss inv
xens1 en ensb vdd vss inv
xens2 ensb ens vdd vss inv
xwen en vss cparasitic c=3f

* STAGE 2 ENABLE
* Stage 2 is parked, both plates low and both booster inputs low, while byp is high during a
* run and while bias_en is high with run low, which is the power-down entry. The parked input
* switches keep the flying nodes at v2 as v2 moves. byp passes the same two falling-edge
* stages as run, so the park ends just after a clock edge, before that half period's gap has
* run out.
xbypi byp bypb vdd vss inv
xs21 bypb s21b ckd ckdb rstb vdd vss latchr
xs22 s21b s22 ckdb ckd runb vdd vss latchs
xs23 s22 s23b ckd ckdb rstb vdd vss latchr
xs24 s23b s2 ckdb ckd runb vdd vss latchs

* BYPASS SWITCH COMMAND
* bsw holds the bypass switch on while byp is high and, after byp falls, until the same
* clock edge that ends the park of stage 2. vout then follows v2 up to the first stage 2
* edge, and the stage 2 output switch that is off never sees its boosted gate more than vdd
* plus the switch drop above vout. byp itself turns the switch on, since a wake-up needs it
* before the clock runs. The copy of byp is cleared while run is low.
xb1 byp b1b ckd ckdb rstb vdd vss latchr
xb2 b1b b2 ckdb ckd runb vdd vss latchs
xb3 b2 b3b ckd ckdb rstb vdd vss latchr
xb4 b3b b4 ckdb ckd runb vdd vss latchs
xbswn byp b4 bswn vdd vss nor2
xbsw bswn bsw vdd vss inv wn=0.3u wp=0.6u
xwbsw bsw vss cparasitic c=5f
xbiasi bias_en biasb vdd vss inv
xparkr enb s2 parkr vdd vss nor2
xparke run biasb parke vdd vss nor2
xparkn parkr parke parkn vdd vss nor2
xpark parkn park vdd vss inv
xws2 s2 vss cparasitic c=3f
xwpark park vss cparasitic c=3f
xwbias bias_en vss cparasitic c=5f
xwbyp byp vss cparasitic c=5f
xwens ens vss cparasitic c=3f

* STATE
* The phase, the sample and the sample before it are registered. A hold first parks stage 2
* for one half period with both plates low, so the node that was delivering is refilled to
* v2, and then raises both plates. Both flying nodes are then fresh at v2 + vdd, so neither
* delivers through the hold and neither output switch conducts back from vout, and at the
* restart the plate that falls leaves a node at v2. The hold flag of the hold state passes
* four inverters, so at a restart it clears after the run command of the new phase has risen
* and neither command can glitch low.
xnextp phib dphi s sb vdd vss tgate
xkeepp phi dphi sb s vdd vss tgate
xwdphi dphi vss cparasitic c=1f
xphase dphi phib ckd ckdb ens vdd vss detr
xphi phib phi vdd vss inv
xhold sb holdb ckd ckdb ens vdd vss detr
xhl1 holdb hl1 vdd vss inv
xhl2 hl1 hl2 vdd vss inv
xhl3 hl2 hl3 vdd vss inv
xhl4 hl3 holdl vdd vss inv
xprev holdb prevb ckd ckdb ens vdd vss detr
xprevi prevb prev vdd vss inv
xstill holdl prev still vdd vss nor2
xxcn phi holdb still xcn vdd vss aoi21
xxc xcn xc vdd vss inv
xxdn phib holdb still xdn vdd vss aoi21
xxd xdn xd vdd vss inv

* TIMERS
* One timer runs after each rising clock edge and the other after each falling one.
xtrise ck gbr dbr vdd vss timer
xtfall ckb gbf dbf vdd vss timer
xgap gbr gbf gap vdd vss nand2 wn=0.15u wp=0.15u
xdelay dbr dbf delay vdd vss nand2 wn=0.15u wp=0.15u

* STAGE 1 PLATES
xpg phi en pn vdd vss nand2
xpbg phib en pbn vdd vss nand2
xp pn p vdd vss inv wn=0.5u wp=1u
xpb pbn pb vdd vss inv wn=0.5u wp=1u

* STAGE 2 PLATES
* Each plate is a latch set by the gap flag once its side is commanded high, and cleared at
* once when it is commanded low or while stage 2 is parked.
xxcs1 xc s2 xcsn vdd vss nand2
xxcs2 xcsn xcs vdd vss inv
xxds1 xd s2 xdsn vdd vss nand2
xxds2 xdsn xds vdd vss inv
xqset gap q xcs qn vdd vss oai21
xq qn q vdd vss inv wn=0.5u wp=1u
xqbset gap qb xds qbn vdd vss oai21
xqb qbn qb vdd vss inv wn=0.5u wp=1u

* BOOSTER INPUTS
* Each booster input is set at once when its plate is commanded high, and cleared by the
* delay flag once the plate is commanded low.
xlc xc enb low vdd vss nor2
xrc xd enb row vdd vss nor2
xbl delay lk low blx vdd vss oai21
xlk blx lk vdd vss inv
xbr delay rk row brx vdd vss oai21
xrk brx rk vdd vss inv
xblo lk park bl vdd vss nor2
xbro rk park br vdd vss nor2
.ends
