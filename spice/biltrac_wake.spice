* Biltrac wake cell, hand-written

.subckt biltrac_wake VDD VSS EN ENB RDY Y X XS ZO a1 b c d4 cz nb vnc vpc ib_tail ib_out

* pair alive: a 0.4 copy of the tail through a copy of M1 beats 90 % of that copy
XMCR cr ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTR cr ib_tail VDD VDD sg13_hv_pmos w=20u l=1u ng=2 m=1
XMPR dr Y cr cr sg13_hv_pmos w=40u l=1u ng=4 m=1
XMTQ tq ib_tail VDD VDD sg13_hv_pmos w=18u l=1u ng=2 m=1
XMTD tq tq VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMTK dr tq VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMCD dr ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* guard level reached: a half copy of MGC beats 0.37 uA
XMGD2 gd ys yb yb sg13_hv_pmos w=60u l=0.5u ng=6 m=1
XMGDK gd nb VSS VSS sg13_hv_nmos w=1.2u l=2u ng=1 m=1
XMGDR gd ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* cascode bias reached: a copy of M11c passes 0.74 uA against 0.37 uA
XMVS vs ib_out VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMVC vd vpc vs VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMVK vd nb VSS VSS sg13_hv_nmos w=1.2u l=2u ng=1 m=1
XMVR vd ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* release: RDY and the three states above; the starved fall of rdn only backs them up
XMRP rdn RDY VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMRN rdn RDY rt VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRT rt dr rg VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRG rg gd rv VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRV rv vd rk VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMRK rk vnc VSS VSS sg13_hv_nmos w=2u l=5u ng=1 m=1
XCRD rdn VSS cap_cmim w=10e-6 l=10e-6 m=1
XMDP rdyd rdn VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMDN rdyd rdn VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMEP rdyb rdyd VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMEN rdyb rdyd VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* X guard with its gate on Y: 120 uA at 0.8 V VSG at ss, -40 C, so X stays 0.1 V below VDD at VY = 2.0 V
XMXG VSS Y X X sg13_hv_pmos w=320u l=0.5u ng=32 m=1

* handover clamp, a quarter copy of it, and their drain switches
XMXP xp ys X X sg13_hv_pmos w=240u l=0.5u ng=24 m=1
XMXS xp hob VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMXPM xm2 ys X X sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XMXT xm2 hob xq VSS sg13_hv_nmos w=16u l=0.45u ng=2 m=1
XMXN xq xq VSS VSS sg13_hv_nmos w=16u l=1u ng=4 m=1

* clamp gate on Y while disabled, through both switch types (Y reaches 2.0 V)
XMYN ys ENB Y VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMYP ys EN Y VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1

* guard level: Y, up by the follower MGA, down by the diodes MGB and MGC; every bulk on its
* own source, so that MXP conducts 2 uA about 0.1 V above Y at every corner
XMGI yi ib_out VDD VDD sg13_hv_pmos w=32u l=2u ng=4 m=1
XMGE ya ho yi VDD sg13_hv_pmos w=4u l=0.4u ng=1 m=1
XMGA VSS Y ya ya sg13_hv_pmos w=4u l=0.5u ng=1 m=1
XMGB yb yb ya ya sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XMGC ys ys yb yb sg13_hv_pmos w=120u l=0.5u ng=12 m=1
XMGK ys nb gk VSS sg13_hv_nmos w=9.6u l=2u ng=2 m=1
XMGS gk hob VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 m=1

* handover: the clamp's quarter copy under 0.37 uA, so the clamp under 1.5 uA; it then holds
* itself, since the cut clamp passes nothing
XMHX hc xq VSS VSS sg13_hv_nmos w=16u l=1u ng=4 m=1
XMHP hc ib_out VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMHR hc rdyb VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMHP1 hob hc VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1
XMHN1 hob hc VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMHP2 ho hob VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMHN2 ho hob VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* ZO sinks a full copy of the clamp's current from enable to handover, so the Z mirror sees IX
* throughout; while disabled the Z mirror's diode would pass it from VDD
XMZS zs xq VSS VSS sg13_hv_nmos w=64u l=1u ng=8 m=1
XMZE ze EN zs VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMZR ZO hob ze VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* A1, Cc's plate and D4 joined until release, so that M5 matches M11 and Cc charges directly
XMSA a1 rdyb d4 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMSZ cz rdyb a1 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* catch for A1 from below while B moves fast
XMFP fg ib_out VDD VDD sg13_hv_pmos w=2u l=2u ng=1 m=1
XMFA fg fg fl VSS sg13_hv_nmos w=3.6u l=3u ng=1 m=1
XMFB fl fl VSS VSS sg13_hv_nmos w=3.6u l=3u ng=1 m=1
XMFS VDD fg fs VSS sg13_hv_nmos w=36u l=3u ng=4 m=1
XMFR fs rdyb a1 VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMFD fg ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* B from a replica of M6 and RS6 at twice the scale, fed with 2.25 times the clamp's current:
* 12 % over twice, for M8 running 10 to 13 % under M7 at its low drain voltage
XMSBN b rdyb bq VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1
XMSBP b rdyd bq bq sg13_hv_pmos w=16u l=0.4u ng=1 m=1
XMSEN bq EN br VSS sg13_hv_nmos w=16u l=0.45u ng=4 m=1
XMSEP bq ENB br br sg13_hv_pmos w=16u l=0.4u ng=1 m=1
XMPD b ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XRS6R VDD s6r VSS rppd w=2e-6 l=30e-6 m=1 b=0
XM6R br br s6r VDD sg13_hv_pmos w=200u l=0.6u ng=20 m=1
XMXR br rdyb xr VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMXE xr EN xm VSS sg13_hv_nmos w=40u l=0.45u ng=4 m=1
XMXM xm xq VSS VSS sg13_hv_nmos w=144u l=1u ng=36 m=1

* C at VSS until release
XMSC c rdyb VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=1

* slew boosters, held off until handover
XMBP pa pa VDD VDD sg13_hv_pmos w=10u l=1u ng=1 m=1
XMBN pa nb VSS VSS sg13_hv_nmos w=12u l=2u ng=2 m=1
XMAT csa pa VDD VDD sg13_hv_pmos w=40u l=1u ng=4 m=1
XRA1 csa sa1 VSS rppd w=2e-6 l=54e-6 m=1 b=0
XMA1 VSS Y sa1 csa sg13_hv_pmos w=10u l=1u ng=1 m=1
XRA2 csa sa2 VSS rppd w=2e-6 l=54e-6 m=1 b=0
XMA2 na2 XS sa2 csa sg13_hv_pmos w=10u l=1u ng=1 m=1
XMT2 na2 nb VSS VSS sg13_hv_nmos w=36u l=2u ng=6 m=1
XMGD na2 hob VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMD2 na2 na2 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMO2 a1 na2 VSS VSS sg13_hv_nmos w=6u l=1u ng=1 m=1
XMNA1 VDD Y sn1 VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XRNA1 sn1 csn VSS rppd w=2e-6 l=54e-6 m=1 b=0
XMNA2 nu XS sn2 VSS sg13_hv_nmos w=10u l=1u ng=1 m=1
XRNA2 sn2 csn VSS rppd w=2e-6 l=54e-6 m=1 b=0
XMNT csn nb VSS VSS sg13_hv_nmos w=48u l=2u ng=8 m=1
XMTU nu ib_out VDD VDD sg13_hv_pmos w=60u l=2u ng=6 m=1
XMGU nu ho VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1 m=1
XMPU nu nu VDD VDD sg13_hv_pmos w=4u l=1u ng=1 m=1
XMOU pu nu VDD VDD sg13_hv_pmos w=12u l=1u ng=2 m=1
XMLU pu vpc a1 VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
.ends
