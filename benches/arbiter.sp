Arbiter bench: stochastic detector on the real input path
.include header.spice
.include cells.spice
.include circuits/dll_detector.sp
.param arb_wire_scale=1

* Mismatch of the fixed instance
.include mismatch.spice
.include arbiter_stimulus.spice

* Supplies
* Both ramp from zero. A DC operating point fails at ff and -40 C, where a node between two off
* devices carries almost no current.
Vdd vdd 0 PWL(0 0 100p {vdd})
Vdd_det vdd_det 0 PWL(0 0 100p {vdd})
Vss vss 0 0

* Clock sources, 100 ohm Thevenin
Rsrc_ref src_ref ck_in 100
Rsrc_tap4 src_tap4 ck_in4 100
Cw_ck_in ck_in vss {0.15e-15*cap_scale}
Cw_ck_in4 ck_in4 vss {0.15e-15*cap_scale}

* Code drivers between the code sources and the cells
* The cells here take fine units 4i+2 and 4i+3 alone, and the other driver inputs are held low. Each output
* carries four cells against the line's ten, which makes its code edges faster than in the line.
* Mismatch of the top level's code drivers.
Xdrv c0 c1 c2 c3 c4
+ vss vss ft0 fc0 vss vss ft1 fc1 vss vss ft2 fc2 vss vss ft3 fc3
+ vss vss ft4 fc4 vss vss ft5 fc5 vss vss ft6 fc6 vss vss ft7 fc7
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd vss dll_code_drv
+ dv1={drv_dv1} dv2={drv_dv2} dv3={drv_dv3} dv4={drv_dv4} dv5={drv_dv5} dv6={drv_dv6} dv7={drv_dv7} dv8={drv_dv8}
+ dv9={drv_dv9} dv10={drv_dv10} dv11={drv_dv11} dv12={drv_dv12} dv13={drv_dv13} dv14={drv_dv14} dv15={drv_dv15} dv16={drv_dv16}
+ dv17={drv_dv17} dv18={drv_dv18} dv19={drv_dv19} dv20={drv_dv20} dv21={drv_dv21} dv22={drv_dv22} dv23={drv_dv23} dv24={drv_dv24}
+ dv25={drv_dv25} dv26={drv_dv26} dv27={drv_dv27} dv28={drv_dv28} dv29={drv_dv29} dv30={drv_dv30} dv31={drv_dv31} dv32={drv_dv32}
+ dv33={drv_dv33} dv34={drv_dv34} dv35={drv_dv35} dv36={drv_dv36} dv37={drv_dv37} dv38={drv_dv38} dv39={drv_dv39} dv40={drv_dv40}
+ dv41={drv_dv41} dv42={drv_dv42} dv43={drv_dv43} dv44={drv_dv44} dv45={drv_dv45} dv46={drv_dv46} dv47={drv_dv47} dv48={drv_dv48}
+ dv49={drv_dv49} dv50={drv_dv50} dv51={drv_dv51} dv52={drv_dv52} dv53={drv_dv53} dv54={drv_dv54} dv55={drv_dv55} dv56={drv_dv56}
+ dv57={drv_dv57} dv58={drv_dv58} dv59={drv_dv59} dv60={drv_dv60} dv61={drv_dv61} dv62={drv_dv62} dv63={drv_dv63} dv64={drv_dv64}
+ dv65={drv_dv65} dv66={drv_dv66} dv67={drv_dv67} dv68={drv_dv68} dv69={drv_dv69} dv70={drv_dv70} dv71={drv_dv71} dv72={drv_dv72}
+ dv73={drv_dv73} dv74={drv_dv74} dv75={drv_dv75} dv76={drv_dv76} dv77={drv_dv77} dv78={drv_dv78} dv79={drv_dv79} dv80={drv_dv80}
+ dv81={drv_dv81} dv82={drv_dv82} dv83={drv_dv83} dv84={drv_dv84} dv85={drv_dv85} dv86={drv_dv86} dv87={drv_dv87} dv88={drv_dv88}
+ dv89={drv_dv89} dv90={drv_dv90} dv91={drv_dv91} dv92={drv_dv92} dv93={drv_dv93} dv94={drv_dv94} dv95={drv_dv95} dv96={drv_dv96}
+ dv97={drv_dv97} dv98={drv_dv98} dv99={drv_dv99} dv100={drv_dv100} dv101={drv_dv101} dv102={drv_dv102} dv103={drv_dv103} dv104={drv_dv104}
+ dv105={drv_dv105} dv106={drv_dv106} dv107={drv_dv107} dv108={drv_dv108} dv109={drv_dv109} dv110={drv_dv110} dv111={drv_dv111} dv112={drv_dv112}
+ dv113={drv_dv113} dv114={drv_dv114} dv115={drv_dv115} dv116={drv_dv116} dv117={drv_dv117} dv118={drv_dv118} dv119={drv_dv119} dv120={drv_dv120}
+ dv121={drv_dv121} dv122={drv_dv122} dv123={drv_dv123} dv124={drv_dv124} dv125={drv_dv125} dv126={drv_dv126} dv127={drv_dv127} dv128={drv_dv128}
+ dv129={drv_dv129} dv130={drv_dv130} dv131={drv_dv131} dv132={drv_dv132} dv133={drv_dv133} dv134={drv_dv134} dv135={drv_dv135} dv136={drv_dv136}
+ dv137={drv_dv137} dv138={drv_dv138} dv139={drv_dv139} dv140={drv_dv140} dv141={drv_dv141} dv142={drv_dv142} dv143={drv_dv143} dv144={drv_dv144}
+ dv145={drv_dv145} dv146={drv_dv146} dv147={drv_dv147} dv148={drv_dv148}

* Input edge path to tap0
* Mismatch of the top level's input buffer and lead cell, which drive tap0.
Xinbuf_ref ck_in vdd ck_ref lin_t lin_c vdd vss dll_inbuf
+ dv1={inbuf_dv1} dv2={inbuf_dv2} dv3={inbuf_dv3} dv4={inbuf_dv4} dv5={inbuf_dv5} dv6={inbuf_dv6} dv7={inbuf_dv7} dv8={inbuf_dv8}
+ dv9={inbuf_dv9} dv10={inbuf_dv10} dv11={inbuf_dv11} dv12={inbuf_dv12} dv13={inbuf_dv13} dv14={inbuf_dv14} dv15={inbuf_dv15} dv16={inbuf_dv16}
+ dv17={inbuf_dv17} dv18={inbuf_dv18} dv19={inbuf_dv19} dv20={inbuf_dv20} dv21={inbuf_dv21} dv22={inbuf_dv22} dv23={inbuf_dv23} dv24={inbuf_dv24}
+ dv25={inbuf_dv25} dv26={inbuf_dv26} dv27={inbuf_dv27} dv28={inbuf_dv28} dv29={inbuf_dv29} dv30={inbuf_dv30} dv31={inbuf_dv31} dv32={inbuf_dv32}
+ dv33={inbuf_dv33} dv34={inbuf_dv34} dv35={inbuf_dv35} dv36={inbuf_dv36} dv37={inbuf_dv37} dv38={inbuf_dv38}
Xlead_ref lin_t lin_c tap0_t tap0_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
+ dv1={line_lead_dv1} dv2={line_lead_dv2} dv3={line_lead_dv3} dv4={line_lead_dv4} dv5={line_lead_dv5} dv6={line_lead_dv6} dv7={line_lead_dv7} dv8={line_lead_dv8}
+ dv9={line_lead_dv9} dv10={line_lead_dv10} dv11={line_lead_dv11} dv12={line_lead_dv12} dv13={line_lead_dv13} dv14={line_lead_dv14} dv15={line_lead_dv15} dv16={line_lead_dv16}
+ dv17={line_lead_dv17} dv18={line_lead_dv18} dv19={line_lead_dv19} dv20={line_lead_dv20} dv21={line_lead_dv21} dv22={line_lead_dv22} dv23={line_lead_dv23} dv24={line_lead_dv24}
+ dv25={line_lead_dv25} dv26={line_lead_dv26} dv27={line_lead_dv27} dv28={line_lead_dv28} dv29={line_lead_dv29} dv30={line_lead_dv30} dv31={line_lead_dv31} dv32={line_lead_dv32}
+ dv33={line_lead_dv33} dv34={line_lead_dv34}
Cw_lin_t lin_t vss {0.15e-15*cap_scale}
Cw_lin_c lin_c vss {0.15e-15*cap_scale}
Cw_ck_ref ck_ref vss {0.15e-15*cap_scale}

* Tap0 loads as in the line
* Mismatch of segment 0's cell A and phase buffer 0, which load tap0.
Xnext_ref tap0_t tap0_c next0_t next0_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
+ dv1={line_seg0_a_dv1} dv2={line_seg0_a_dv2} dv3={line_seg0_a_dv3} dv4={line_seg0_a_dv4} dv5={line_seg0_a_dv5} dv6={line_seg0_a_dv6} dv7={line_seg0_a_dv7} dv8={line_seg0_a_dv8}
+ dv9={line_seg0_a_dv9} dv10={line_seg0_a_dv10} dv11={line_seg0_a_dv11} dv12={line_seg0_a_dv12} dv13={line_seg0_a_dv13} dv14={line_seg0_a_dv14} dv15={line_seg0_a_dv15} dv16={line_seg0_a_dv16}
+ dv17={line_seg0_a_dv17} dv18={line_seg0_a_dv18} dv19={line_seg0_a_dv19} dv20={line_seg0_a_dv20} dv21={line_seg0_a_dv21} dv22={line_seg0_a_dv22} dv23={line_seg0_a_dv23} dv24={line_seg0_a_dv24}
+ dv25={line_seg0_a_dv25} dv26={line_seg0_a_dv26} dv27={line_seg0_a_dv27} dv28={line_seg0_a_dv28} dv29={line_seg0_a_dv29} dv30={line_seg0_a_dv30} dv31={line_seg0_a_dv31} dv32={line_seg0_a_dv32}
+ dv33={line_seg0_a_dv33} dv34={line_seg0_a_dv34}
Xbuf_ref tap0_t ph0 vdd vss dll_phase_buf
+ dv1={line_buf0_dv1} dv2={line_buf0_dv2} dv3={line_buf0_dv3} dv4={line_buf0_dv4} dv5={line_buf0_dv5} dv6={line_buf0_dv6} dv7={line_buf0_dv7} dv8={line_buf0_dv8}
Cph0 ph0 vss {36e-15*cap_scale}
Cw_tap0_t tap0_t vss {0.15e-15*cap_scale}
Cw_tap0_c tap0_c vss {0.15e-15*cap_scale}
Cw_next0_t next0_t vss {0.15e-15*cap_scale}
Cw_next0_c next0_c vss {0.15e-15*cap_scale}

* Second path standing for tap4
* Mismatch of the top level's input buffer, as on the tap0 path, and of segment 3's cell B, which drives
* tap4. The path then differs from tap0's only by the cells that differ in the top level.
Xinbuf_tap4 ck_in4 vdd ck_ref4 lin4_t lin4_c vdd vss dll_inbuf
+ dv1={inbuf_dv1} dv2={inbuf_dv2} dv3={inbuf_dv3} dv4={inbuf_dv4} dv5={inbuf_dv5} dv6={inbuf_dv6} dv7={inbuf_dv7} dv8={inbuf_dv8}
+ dv9={inbuf_dv9} dv10={inbuf_dv10} dv11={inbuf_dv11} dv12={inbuf_dv12} dv13={inbuf_dv13} dv14={inbuf_dv14} dv15={inbuf_dv15} dv16={inbuf_dv16}
+ dv17={inbuf_dv17} dv18={inbuf_dv18} dv19={inbuf_dv19} dv20={inbuf_dv20} dv21={inbuf_dv21} dv22={inbuf_dv22} dv23={inbuf_dv23} dv24={inbuf_dv24}
+ dv25={inbuf_dv25} dv26={inbuf_dv26} dv27={inbuf_dv27} dv28={inbuf_dv28} dv29={inbuf_dv29} dv30={inbuf_dv30} dv31={inbuf_dv31} dv32={inbuf_dv32}
+ dv33={inbuf_dv33} dv34={inbuf_dv34} dv35={inbuf_dv35} dv36={inbuf_dv36} dv37={inbuf_dv37} dv38={inbuf_dv38}
Xlead_tap4 lin4_t lin4_c tap4_t tap4_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
+ dv1={line_seg3_b_dv1} dv2={line_seg3_b_dv2} dv3={line_seg3_b_dv3} dv4={line_seg3_b_dv4} dv5={line_seg3_b_dv5} dv6={line_seg3_b_dv6} dv7={line_seg3_b_dv7} dv8={line_seg3_b_dv8}
+ dv9={line_seg3_b_dv9} dv10={line_seg3_b_dv10} dv11={line_seg3_b_dv11} dv12={line_seg3_b_dv12} dv13={line_seg3_b_dv13} dv14={line_seg3_b_dv14} dv15={line_seg3_b_dv15} dv16={line_seg3_b_dv16}
+ dv17={line_seg3_b_dv17} dv18={line_seg3_b_dv18} dv19={line_seg3_b_dv19} dv20={line_seg3_b_dv20} dv21={line_seg3_b_dv21} dv22={line_seg3_b_dv22} dv23={line_seg3_b_dv23} dv24={line_seg3_b_dv24}
+ dv25={line_seg3_b_dv25} dv26={line_seg3_b_dv26} dv27={line_seg3_b_dv27} dv28={line_seg3_b_dv28} dv29={line_seg3_b_dv29} dv30={line_seg3_b_dv30} dv31={line_seg3_b_dv31} dv32={line_seg3_b_dv32}
+ dv33={line_seg3_b_dv33} dv34={line_seg3_b_dv34}
Cw_lin4_t lin4_t vss {0.15e-15*cap_scale}
Cw_lin4_c lin4_c vss {0.15e-15*cap_scale}
Cw_ck_ref4 ck_ref4 vss {0.15e-15*cap_scale}

* Divider load on the second buffer
* Its ck_ref drives the line gate too, so an unloaded ck_ref4 made tap4 0.8 ps early.
* Mismatch of the top level's divider.
Xdiv_tap4 ck_ref4 ck_div4 smp_en4 vdd vss dll_div8
+ dv1={div_dv1} dv2={div_dv2} dv3={div_dv3} dv4={div_dv4} dv5={div_dv5} dv6={div_dv6} dv7={div_dv7} dv8={div_dv8}
+ dv9={div_dv9} dv10={div_dv10} dv11={div_dv11} dv12={div_dv12} dv13={div_dv13} dv14={div_dv14} dv15={div_dv15} dv16={div_dv16}
+ dv17={div_dv17} dv18={div_dv18} dv19={div_dv19} dv20={div_dv20} dv21={div_dv21} dv22={div_dv22} dv23={div_dv23} dv24={div_dv24}
+ dv25={div_dv25} dv26={div_dv26} dv27={div_dv27} dv28={div_dv28} dv29={div_dv29} dv30={div_dv30} dv31={div_dv31} dv32={div_dv32}
+ dv33={div_dv33} dv34={div_dv34} dv35={div_dv35} dv36={div_dv36} dv37={div_dv37} dv38={div_dv38} dv39={div_dv39} dv40={div_dv40}
+ dv41={div_dv41} dv42={div_dv42} dv43={div_dv43} dv44={div_dv44} dv45={div_dv45} dv46={div_dv46} dv47={div_dv47} dv48={div_dv48}
+ dv49={div_dv49} dv50={div_dv50} dv51={div_dv51} dv52={div_dv52} dv53={div_dv53} dv54={div_dv54} dv55={div_dv55} dv56={div_dv56}
+ dv57={div_dv57} dv58={div_dv58} dv59={div_dv59} dv60={div_dv60} dv61={div_dv61} dv62={div_dv62} dv63={div_dv63} dv64={div_dv64}
+ dv65={div_dv65} dv66={div_dv66} dv67={div_dv67} dv68={div_dv68} dv69={div_dv69} dv70={div_dv70} dv71={div_dv71} dv72={div_dv72}
+ dv73={div_dv73} dv74={div_dv74} dv75={div_dv75} dv76={div_dv76} dv77={div_dv77} dv78={div_dv78} dv79={div_dv79} dv80={div_dv80}
+ dv81={div_dv81} dv82={div_dv82} dv83={div_dv83} dv84={div_dv84} dv85={div_dv85} dv86={div_dv86} dv87={div_dv87} dv88={div_dv88}
+ dv89={div_dv89} dv90={div_dv90} dv91={div_dv91} dv92={div_dv92} dv93={div_dv93} dv94={div_dv94} dv95={div_dv95} dv96={div_dv96}
+ dv97={div_dv97} dv98={div_dv98} dv99={div_dv99} dv100={div_dv100} dv101={div_dv101} dv102={div_dv102} dv103={div_dv103} dv104={div_dv104}
+ dv105={div_dv105} dv106={div_dv106} dv107={div_dv107} dv108={div_dv108} dv109={div_dv109} dv110={div_dv110} dv111={div_dv111} dv112={div_dv112}
+ dv113={div_dv113} dv114={div_dv114}
Cw_ck_div4 ck_div4 vss {0.15e-15*cap_scale}
Cw_smp_en4 smp_en4 vss {0.15e-15*cap_scale}

* Tap4 loads as in the line
* Mismatch of the dummy cell and phase buffer 4, which load tap4.
Xnext_tap4 tap4_t tap4_c next4_t next4_c
+ cg0 cg1 cg2 cg3 cg4 fg2 fg6 fg10 fg14 fg18 fg22 fg26 fg30 fg3 fg7 fg11 fg15 fg19 fg23 fg27 fg31 vdd vss dll_delay_cell
+ dv1={line_dummy_dv1} dv2={line_dummy_dv2} dv3={line_dummy_dv3} dv4={line_dummy_dv4} dv5={line_dummy_dv5} dv6={line_dummy_dv6} dv7={line_dummy_dv7} dv8={line_dummy_dv8}
+ dv9={line_dummy_dv9} dv10={line_dummy_dv10} dv11={line_dummy_dv11} dv12={line_dummy_dv12} dv13={line_dummy_dv13} dv14={line_dummy_dv14} dv15={line_dummy_dv15} dv16={line_dummy_dv16}
+ dv17={line_dummy_dv17} dv18={line_dummy_dv18} dv19={line_dummy_dv19} dv20={line_dummy_dv20} dv21={line_dummy_dv21} dv22={line_dummy_dv22} dv23={line_dummy_dv23} dv24={line_dummy_dv24}
+ dv25={line_dummy_dv25} dv26={line_dummy_dv26} dv27={line_dummy_dv27} dv28={line_dummy_dv28} dv29={line_dummy_dv29} dv30={line_dummy_dv30} dv31={line_dummy_dv31} dv32={line_dummy_dv32}
+ dv33={line_dummy_dv33} dv34={line_dummy_dv34}
Xbuf_tap4 tap4_t ph360 vdd vss dll_phase_buf
+ dv1={line_buf4_dv1} dv2={line_buf4_dv2} dv3={line_buf4_dv3} dv4={line_buf4_dv4} dv5={line_buf4_dv5} dv6={line_buf4_dv6} dv7={line_buf4_dv7} dv8={line_buf4_dv8}
Cph360 ph360 vss {36e-15*cap_scale}
Cw_tap4_t tap4_t vss {0.15e-15*cap_scale}
Cw_tap4_c tap4_c vss {0.15e-15*cap_scale}
Cw_next4_t next4_t vss {0.15e-15*cap_scale}
Cw_next4_c next4_c vss {0.15e-15*cap_scale}

* Divider on the reference clock, with the top level's mismatch
Xdiv ck_ref ck_div smp_en vdd vss dll_div8
+ dv1={div_dv1} dv2={div_dv2} dv3={div_dv3} dv4={div_dv4} dv5={div_dv5} dv6={div_dv6} dv7={div_dv7} dv8={div_dv8}
+ dv9={div_dv9} dv10={div_dv10} dv11={div_dv11} dv12={div_dv12} dv13={div_dv13} dv14={div_dv14} dv15={div_dv15} dv16={div_dv16}
+ dv17={div_dv17} dv18={div_dv18} dv19={div_dv19} dv20={div_dv20} dv21={div_dv21} dv22={div_dv22} dv23={div_dv23} dv24={div_dv24}
+ dv25={div_dv25} dv26={div_dv26} dv27={div_dv27} dv28={div_dv28} dv29={div_dv29} dv30={div_dv30} dv31={div_dv31} dv32={div_dv32}
+ dv33={div_dv33} dv34={div_dv34} dv35={div_dv35} dv36={div_dv36} dv37={div_dv37} dv38={div_dv38} dv39={div_dv39} dv40={div_dv40}
+ dv41={div_dv41} dv42={div_dv42} dv43={div_dv43} dv44={div_dv44} dv45={div_dv45} dv46={div_dv46} dv47={div_dv47} dv48={div_dv48}
+ dv49={div_dv49} dv50={div_dv50} dv51={div_dv51} dv52={div_dv52} dv53={div_dv53} dv54={div_dv54} dv55={div_dv55} dv56={div_dv56}
+ dv57={div_dv57} dv58={div_dv58} dv59={div_dv59} dv60={div_dv60} dv61={div_dv61} dv62={div_dv62} dv63={div_dv63} dv64={div_dv64}
+ dv65={div_dv65} dv66={div_dv66} dv67={div_dv67} dv68={div_dv68} dv69={div_dv69} dv70={div_dv70} dv71={div_dv71} dv72={div_dv72}
+ dv73={div_dv73} dv74={div_dv74} dv75={div_dv75} dv76={div_dv76} dv77={div_dv77} dv78={div_dv78} dv79={div_dv79} dv80={div_dv80}
+ dv81={div_dv81} dv82={div_dv82} dv83={div_dv83} dv84={div_dv84} dv85={div_dv85} dv86={div_dv86} dv87={div_dv87} dv88={div_dv88}
+ dv89={div_dv89} dv90={div_dv90} dv91={div_dv91} dv92={div_dv92} dv93={div_dv93} dv94={div_dv94} dv95={div_dv95} dv96={div_dv96}
+ dv97={div_dv97} dv98={div_dv98} dv99={div_dv99} dv100={div_dv100} dv101={div_dv101} dv102={div_dv102} dv103={div_dv103} dv104={div_dv104}
+ dv105={div_dv105} dv106={div_dv106} dv107={div_dv107} dv108={div_dv108} dv109={div_dv109} dv110={div_dv110} dv111={div_dv111} dv112={div_dv112}
+ dv113={div_dv113} dv114={div_dv114}
Cw_ck_div ck_div vss {0.15e-15*cap_scale}
Cw_smp_en smp_en vss {0.15e-15*cap_scale}

* Detector on its own supply
Xdet tap0_t tap4_t cal smp_en
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ vdd_det vss dll_detector
Cw_cal cal vss {0.15e-15*cap_scale}

* Keep only the vectors that the bench reads
.save v(xdet.fan_a) v(xdet.fan_b) v(xdet.ck_smp) v(xdet.arb_q0) v(xdet.arb_q1) v(xdet.arb_q2) v(xdet.arb_q3) v(xdet.arb_q4) v(xdet.arb_q5) v(xdet.arb_q6)
+ v(xdet.arb_q7) v(xdet.arb_q8) v(xdet.arb_q9) v(xdet.arb_q10) v(xdet.arb_q11) v(xdet.arb_q12) v(xdet.arb_q13) v(xdet.arb_q14) v(xdet.arb_q15) v(xdet.arb_qb0)
+ v(xdet.arb_qb1) v(xdet.arb_qb2) v(xdet.arb_qb3) v(xdet.arb_qb4) v(xdet.arb_qb5) v(xdet.arb_qb6) v(xdet.arb_qb7) v(xdet.arb_qb8) v(xdet.arb_qb9) v(xdet.arb_qb10)
+ v(xdet.arb_qb11) v(xdet.arb_qb12) v(xdet.arb_qb13) v(xdet.arb_qb14) v(xdet.arb_qb15) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4)
+ v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14)
+ v(pd15) v(smp_en) v(xdet.xsmp.ck_d) v(tap0_t) v(tap4_t) i(vdd_det)

* KLU gives the same edges as the default sparse solver within 0.0001 ps, a little faster
.options method=trap klu
* A largest step of 1.25 ps keeps 200 steps a 4.0 GHz cycle
.tran 1.25p {t_stop} 0 1.25p

.control
set wr_singlescale
set wr_vecnames
run
wrdata arbiter_waves.txt v(xdet.fan_a) v(xdet.fan_b) v(xdet.ck_smp)
+ v(xdet.arb_q0) v(xdet.arb_q1) v(xdet.arb_q2) v(xdet.arb_q3) v(xdet.arb_q4) v(xdet.arb_q5) v(xdet.arb_q6) v(xdet.arb_q7)
+ v(xdet.arb_q8) v(xdet.arb_q9) v(xdet.arb_q10) v(xdet.arb_q11) v(xdet.arb_q12) v(xdet.arb_q13) v(xdet.arb_q14) v(xdet.arb_q15)
+ v(xdet.arb_qb0) v(xdet.arb_qb1) v(xdet.arb_qb2) v(xdet.arb_qb3) v(xdet.arb_qb4) v(xdet.arb_qb5) v(xdet.arb_qb6) v(xdet.arb_qb7)
+ v(xdet.arb_qb8) v(xdet.arb_qb9) v(xdet.arb_qb10) v(xdet.arb_qb11) v(xdet.arb_qb12) v(xdet.arb_qb13) v(xdet.arb_qb14) v(xdet.arb_qb15)
+ v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)
+ v(smp_en) v(xdet.xsmp.ck_d) v(tap0_t) v(tap4_t) i(vdd_det)
.endc

.end
