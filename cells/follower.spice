* follower
.subckt follower vdd vss y x_sense drive ib enable enable_n

* bias reference, 5 uA a unit
xpb1 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpb2 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* shared tail source, 15 uA
xpt1 ptail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt2 ptail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpt3 ptail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top sources, 10 uA a branch
xta1 fold_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta2 fold_a ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb1 fold_b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb2 fold_b ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* pmos input pair
* The wells sit on ptail to keep body effect off the top of the input range. The pair is
* narrower than the nmos pair on purpose: its lower gm offsets the extra X-stage gain at the
* negative peak, which keeps the X loop unity-gain frequency within 1.5 times over the swing.
xpx sink_a x_sense ptail ptail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpy sink_b y ptail ptail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail switch
* It hands the pmos tail to the nmos pair above half supply. It is wide so that it takes the
* whole tail before ptail runs out of headroom at 1.62 V.
xsw switch_n switch_ref ptail ptail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xswd switch_n switch_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt ntail switch_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch threshold at half supply, about 2 uA
xrsw1 vdd switch_ref vss sky130_fd_pr__res_high_po w=0.35 l=300
xrsw2 switch_ref switch_return vss sky130_fd_pr__res_high_po w=0.35 l=300
* opens the divider when powered down, under 0.1 percent of its lower leg when on
xoff_divider switch_return enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos input pair
xnx fold_a x_sense ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xny fold_b y ntail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes, l=2 against drain-induced offset
xca mirror fold_p_bias fold_a vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcb drive fold_p_bias fold_b vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcna mirror fold_n_bias sink_a vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcnb drive fold_n_bias sink_b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* low-voltage cascode mirror
* l=6 because the flicker noise of this pair led the output noise at l=2
xma sink_a mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmb sink_b mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=6 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascode bias, 2.5 uA a branch
* At ff and 85 C drive idles 0.5 V below vdd, which leaves 0.26 V on the top sources and
* 0.24 V on the cascodes against 0.17 V and 0.13 V of saturation voltage.
xbn fold_n_bias ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbnd fold_n_bias fold_n_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp fold_p_bias fold_n_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpd fold_p_bias fold_p_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58


* power-down, pmos gates to vdd and nmos gates to vss
xoff_ib ib enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_fold_p_bias fold_p_bias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_fold_n_bias fold_n_bias enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_mirror mirror enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_switch_n switch_n enable_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends follower
