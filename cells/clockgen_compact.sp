.subckt clockgen_compact vdd vss clk run park bias_en cmp p pb q qb bl br

* GATES
* Logic PMOS are 0.18 um long to cut their leakage at the fast corner.
.subckt inv a y vdd vss wn=0.15u wp=0.3u nlength=0.13u plength=0.18u
xn y a vss vss sg13_lv_nmos w={wn} l={nlength}
xp y a vdd vdd sg13_lv_pmos w={wp} l={plength}
.ends

.subckt nand2 a b y vdd vss wn=0.3u wp=0.3u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.18u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.18u
xwm mid vss cparasitic c=0.5f
.ends

* ramp rises slowly, so its PMOS is weak. The gate then draws little current while ramp
* crosses, and it switches early on the way up.
.subckt nandslow a ramp y vdd vss wn=0.3u wp=0.3u nlength=0.13u rlength=1u
xnr y ramp mid vss sg13_lv_nmos w={wn} l={nlength}
xna mid a vss vss sg13_lv_nmos w={wn} l={nlength}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.18u
xpr y ramp vdd vdd sg13_lv_pmos w=0.15u l={rlength}
xwm mid vss cparasitic c=0.5f
.ends

* STARVED INVERTER
* The output rises through a long PMOS with its gate at vss and falls at once, so D and G
* follow PMOS on-current, as the refill of stage 2 does. The long device sits below its
* switch. Above it, its channel charge would jump the output at every rise.
* A longer device puts more channel charge on the output when it turns on, 0.5 V at 6 um on
* 3 fF, so the delays use 1 and 2 um with a capacitor.
.subckt slow a y vdd vss starve=2u
xsw inner a vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xrs y vss inner vdd sg13_lv_pmos w=0.15u l={starve}
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt tgate a y on off vdd vss w=0.15u
xn a on y vss sg13_lv_nmos w={w} l=0.13u
xp a off y vdd sg13_lv_pmos w={w} l=0.18u
.ends

* LATCHES
* Open while on is high, y is the inverse of d.
.subckt latch d y on off vdd vss
xin d x on off vdd vss tgate
xfwd x y vdd vss inv
xkeep y x vdd vss inv wn=0.15u wp=0.15u nlength=1u plength=1u
.ends

* Stage 1 plate latch, low while rstb is low
.subckt follower d y on off rstb vdd vss
xin d x on off vdd vss tgate w=0.3u
xdrv x y vdd vss inv wn=0.5u wp=1u nlength=0.18u
xkeep y x vdd vss inv wn=0.15u wp=0.15u nlength=2u plength=2u
xrst x rstb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
.ends

* DOUBLE-EDGE REGISTERS
* Two latches and a multiplexer that passes the closed one, so m is the inverse of d at the
* last edge of either sense.
.subckt sampler d m ck ckb vdd vss
xlow d ylow ckb ck vdd vss latch
xhigh d yhigh ck ckb vdd vss latch
xsell ylow m ck ckb vdd vss tgate
xselh yhigh m ckb ck vdd vss tgate
.ends

* rstb low sets m low while the clock is stopped. The keepers are written through up to
* three transmission gates, so they are long.
.subckt register d m ck ckb rstb vdd vss
xinl d xl ckb ck vdd vss tgate w=0.5u
xfwdl xl yl vdd vss inv wn=0.3u wp=0.6u
xkeepl yl xl vdd vss inv wn=0.15u wp=0.15u nlength=4u plength=4u
xinh d xh ck ckb vdd vss tgate w=0.5u
xfwdh xh yh vdd vss inv wn=0.3u wp=0.6u
xkeeph yh xh vdd vss inv wn=0.15u wp=0.15u nlength=4u plength=4u
xrst xh rstb vdd vdd sg13_lv_pmos w=0.15u l=0.18u
xsell yl m ck ckb vdd vss tgate
xselh yh m ckb ck vdd vss tgate
xcl yl vss cap_cmim w=1.5u l=1.5u                       $ 3 fF against the select gates' clock kick
xch yh vss cap_cmim w=1.5u l=1.5u
xcm m vss cap_cmim w=1.5u l=1.5u
.ends

* STAGE 2 SIDE
* drive is the plate command. It rises with cmd only while park is low and falls with cmd,
* and its keeper holds it through a park edge, so stage 2 enters the park at the next fall
* of this plate and leaves it at the next rise or at once if cmd is already high.
* The booster input rises with drive and falls once late1 has risen, which takes the delay
* D. The plate rises once late2 has risen, which takes the gap G, and falls with drive.
.subckt side cmdb park plate boost vdd vss
xpark middle park vdd vdd sg13_lv_pmos w=1u l=0.18u          $ on the supply side, so middle sits at vdd while running
xcmd drive cmdb middle vdd sg13_lv_pmos w=0.3u l=0.18u
xoff drive cmdb vss vss sg13_lv_nmos w=0.15u l=0.13u
xdriveb drive driveb vdd vss inv
xkeep driveb drive vdd vss inv wn=0.15u wp=0.15u nlength=1u plength=1u
xlate1 drive late1 vdd vss slow starve=1u
xlate2 late1 late2 vdd vss slow starve=2u
xdelay late1 vss cap_cmim w=1.5u l=1.5u                  $ 3 fF, with the 1 um PMOS sets D
xgap late2 vss cap_cmim w=4.8u l=4.8u                    $ 35 fF, with the 2 um PMOS sets G
xbr boost late1 stack vss sg13_lv_nmos w=0.6u l=0.18u
xba stack driveb vss vss sg13_lv_nmos w=0.6u l=0.18u
xbclear stack drive vss vss sg13_lv_nmos w=0.15u l=0.13u  $ holds stack while both inputs fall
xbpa boost driveb vdd vdd sg13_lv_pmos w=0.6u l=0.18u
xbpr boost late1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xplaten drive late2 platen vdd vss nandslow
xplate platen plate vdd vss inv wn=0.5u wp=1u nlength=0.18u
xwm middle vss cparasitic c=0.5f
xwb boost vss cparasitic c=2f
xws stack vss cparasitic c=0.5f
xwp plate vss cparasitic c=2f
.ends

* CLOCK
* The clock stops low at the first gate while run is low. The registers run on ckd, about
* 1.6 ns behind the sampler, so a cmp edge next to a clock edge has resolved first.
xgate clk run ckb vdd vss nand2
xck ckb ck vdd vss inv wn=0.3u wp=0.6u
xdelay ck late vss rhigh w=0.5u l=28u b=2             $ 1.6 ns with the capacitor at tt
xdelayc late vss cap_cmim w=1.5u l=1.5u
xckdb late ckdb vdd vss inv wn=0.3u wp=0.6u
xckd ckdb ckd vdd vss inv wn=0.3u wp=0.6u
xwclk clk vss cparasitic c=3f
xwck ck vss cparasitic c=2f
xwckb ckb vss cparasitic c=2f
xwckd ckd vss cparasitic c=2f
xwckdb ckdb vss cparasitic c=2f

* SAMPLE
xsample cmp sampleb ck ckb vdd vss sampler
xsampleb sampleb sample vdd vss inv
xcsample sampleb vss cap_cmim w=1.5u l=1.5u
xwcmp cmp vss cparasitic c=3f

* STAGE 2 COMMANDS
* While running, each command takes the stage 1 phase of the other side, so the commands
* swap. In a hold, both go low if they differed and high if they were equal, which parks
* stage 2 for one half period and then raises both plates.
xdiffh qbcmdb differ qcmd qcmdb vdd vss tgate w=0.5u
xdiffl qbcmdx differ qcmdb qcmd vdd vss tgate w=0.5u
xnextqr pbinv qnextb sample sampleb vdd vss tgate w=0.5u
xnextqh differ qnextb sampleb sample vdd vss tgate w=0.5u
xnextbr pb qbnextb sample sampleb vdd vss tgate w=0.5u
xnextbh differ qbnextb sampleb sample vdd vss tgate w=0.5u
xregq qnextb qcmd ckd ckdb bias_en vdd vss register
xregqb qbnextb qbcmd ckd ckdb bias_en vdd vss register
xqcmdb qcmd qcmdb vdd vss inv
xqbcmdb qbcmd qbcmdb vdd vss inv wn=0.3u wp=0.6u
xqbcmdx qbcmdb qbcmdx vdd vss inv wn=0.3u wp=0.6u          $ drives differ, qbcmd itself is too weak

* STAGE 1 PLATES
* The plate latches follow the commands while running and close while the commands are
* equal, so stage 1 keeps its phase through a hold. At a hold entry sample closes them before
* the commands move, and at a restart they open once the commands differ again.
xfollowb sample differ followb vdd vss nandslow rlength=0.5u
xfilter followb vss cap_cmim w=2u l=2u                   $ 6 fF, a command swap must not close the latches
xfollow followb follow vdd vss inv
xp qcmdb p follow followb bias_en vdd vss follower
xpb qbcmdb pb follow followb bias_en vdd vss follower
xpbinv pb pbinv vdd vss inv wn=0.3u wp=0.6u

* STAGE 2 PLATES AND BOOSTER INPUTS
* park reaches the sides about 4 ns late, so a park edge 2 ns after a clock edge cannot meet a
* command that is still moving.
xparkdelay park parklate vss rhigh w=0.5u l=22u b=1
xparkcap parklate vss cap_cmim w=4.2u l=4.2u
xsideq qcmdb parklate q bl vdd vss side
xsideqb qbcmdb parklate qb br vdd vss side
xwpark park vss cparasitic c=3f
xwp p vss cparasitic c=2f
xwpb pb vss cparasitic c=2f
.ends
