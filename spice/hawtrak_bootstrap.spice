* Hawtrak constant-Vgs bootstrapped switch
* G, H, CT and CB are ports only so that a caller can probe them or hang loads on them.
.subckt hawtrak_bootstrap IN OUT CKB G H CT CB VDD VSS wmain=12 wbranch=3 cside=14.0 kside=4.5 bside=8.0

* main switch; its p-well is the boost capacitor's bottom plate, at IN in track and VSS in hold
XMS OUT G IN CB sky130_fd_pr__nfet_01v8 w={wmain} l=0.15 ad={0.29*wmain} as={0.29*wmain} pd={2*wmain+0.58} ps={2*wmain+0.58}

* boost capacitor, capm on the floating top
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w={cside} l={cside}

* CB ballast, so the gate's charge and the kicks on H move CB less
XCBL CB VSS sky130_fd_pr__cap_mim_m3_1 w={bside} l={bside}

* precharge in hold
* XMNB is weak so that CB falls over about a nanosecond at the start of hold and H,
* pulled by XMPH once G falls, can follow it down. XMNBD holds CB firmly through the start of
* track, when the kick on H would otherwise pull CB and G below ground.
XMPT CT G VDD CT sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMNB CB CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMNBD CB CKD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* local clocks: CKL is CKB inverted, CKD is CKB delayed by about 0.5 ns on both edges
* XMKN is wide so that CKL turns XMNH off before CB starts to fall at the start of hold.
* Otherwise H falls with CB and drags the weakly held KB below ground.
XMKN CKL CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKP CKL CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XCL CKL VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XMDN CKD CKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMDP CKD CKL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD CKD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* boost path in track; XMNI brings CB, the main switch's p-well, to IN early in track,
* because CB still charging from the input at the sampling instant is a gain error
XMPS G H CT CT sky130_fd_pr__pfet_01v8 w={wbranch} l=0.15 ad={0.29*wbranch} as={0.29*wbranch} pd={2*wbranch+0.58} ps={2*wbranch+0.58}
* XMNI is half the branch width, so CB does not outrun H at the start of track with IN near VDD.
XMNI CB G IN CB sky130_fd_pr__nfet_01v8 w={wbranch/2} l=0.15 ad={0.145*wbranch} as={0.145*wbranch} pd={wbranch+0.58} ps={wbranch+0.58}

* H steps with CKB through the kick capacitor, so the boost path opens before G falls.
* The kick is set between the boost less |Vtp| and the boost, so XMPS opens and H stays near CT.
* KB rises fast and falls slowly through a long nfet, so at the start of track
* XMNH holds H near CB instead of letting the kick pull it below ground.
* At l = 4 the nfet's channel charge kicked KB above VDD as CKL rose. At l = 2 its
* triode tail still pulled H through XCK at the sampling instant, and the charge that
* H takes back comes from IN through the source resistance: 2.2 uA at ss_hot, a gain
* error of 1.1e-3. At l = 1 the tail is over well before the sampling instant.
XCK H KB sky130_fd_pr__cap_mim_m3_1 w={kside} l={kside}
* XCKB keeps KB inside the rails when H moves fast, so XMKBP is wide enough to charge it.
XMKBP KB CKL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKBN KB CKL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCKB KB VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* H follows IN in track and CT in hold
* XMNHG returns to IN, not CB: at the start of hold CB falls at once, and through XMNHG
* it drained the kick on H, so XMPS stayed on and the switch latched half on.
* It is weak so that XMNHU wins against it at the start of hold, but no weaker,
* because with IN above VDD less a threshold it alone pulls H up behind CB in track.
XMNHG H G IN CB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* XMPH pulls H from VDD, not CT: at the start of track it conducts until G rises,
* and from CT it drained the boost into H and forward-biased XMPT's source.
XMPH H G VDD CT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull H to CB at the start of track, cascoded because H rides above VDD at the start of hold
* Both are 2 um so that they win against XMPH, still on until G rises, at ss_hot.
XMNHC H VDD HC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH HC CKL CB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold HC at VDD in hold, so XMNHC sees at most VDD while H rides near IN + VDD
XMHCP HC CKL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pull H up from VDD in hold, so XMGD opens at any input without the kick
* An nfet stops at VDD less its threshold and never clamps the kick above that, and
* with H near VDD XMPS is off once CB has fallen.
XMNHU VDD CKB H VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate discharge into the bottom plate, which XMNB then takes to VSS
* G - CB never exceeds the stored boost, so no device here sees more than VDD.
XMGD G H CB CB sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hawtrak_bootstrap
