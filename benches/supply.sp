DLL supply-induced jitter bench

* Corner, models and leaf cells from the run folder
.include @HEADER@
.include @NETLIST@
.include circuits/dll_line.sp
.include circuits/dll_supply.sp

.param arb_wire_scale=@ARB_WIRE_SCALE@

* Mismatch of the fixed instance, every block with its values in the top level
.include @MISMATCH@
.options method=trap klu

* Supply behind the package, ramped from zero, then rippled
* The ramp takes 2 ns, about two periods of the package resonance, as in the closed loop, so that the rail
* settles within a few ns. The ripple source sits in series with the ramp and starts at zero phase.
vramp vdd_ramp 0 pwl(0 0 @RAMP@ {vdd})
vripple vdd vdd_ramp sin(0 @RIPPLE@ @RIPPLE_FREQ@ @RIPPLE_START@ 0 0)
xsupply vdd 0 vdd_dll vss_dll dll_supply

* Forwarded clock, 20 ps edges through 100 ohm
* The high pulse is 104 ps plus the edges so that every breakpoint falls on an even picosecond.
vck ck_src 0 pulse(0 {vdd} @CLOCK_START@ 20p 20p 104p @PERIOD@)
rck ck_src ck_in 100

* Line gate, held on
ven line_en 0 pwl(0 0 @RAMP@ {vdd})

* Input buffer and line
xinbuf ck_in line_en ck_ref lin_t lin_c vdd_dll vss_dll dll_inbuf
+ dv1={inbuf_dv1} dv2={inbuf_dv2} dv3={inbuf_dv3} dv4={inbuf_dv4} dv5={inbuf_dv5} dv6={inbuf_dv6} dv7={inbuf_dv7} dv8={inbuf_dv8}
+ dv9={inbuf_dv9} dv10={inbuf_dv10} dv11={inbuf_dv11} dv12={inbuf_dv12} dv13={inbuf_dv13} dv14={inbuf_dv14} dv15={inbuf_dv15} dv16={inbuf_dv16}
+ dv17={inbuf_dv17} dv18={inbuf_dv18} dv19={inbuf_dv19} dv20={inbuf_dv20} dv21={inbuf_dv21} dv22={inbuf_dv22} dv23={inbuf_dv23} dv24={inbuf_dv24}
+ dv25={inbuf_dv25} dv26={inbuf_dv26} dv27={inbuf_dv27} dv28={inbuf_dv28} dv29={inbuf_dv29} dv30={inbuf_dv30} dv31={inbuf_dv31} dv32={inbuf_dv32}
+ dv33={inbuf_dv33} dv34={inbuf_dv34} dv35={inbuf_dv35} dv36={inbuf_dv36} dv37={inbuf_dv37} dv38={inbuf_dv38}
xline lin_t lin_c tap0_t tap0_c tap4_t tap4_c ph0 ph90 ph180 ph270 cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd_dll vss_dll dll_line
+ lead_dv1={line_lead_dv1} lead_dv2={line_lead_dv2} lead_dv3={line_lead_dv3} lead_dv4={line_lead_dv4} lead_dv5={line_lead_dv5} lead_dv6={line_lead_dv6}
+ lead_dv7={line_lead_dv7} lead_dv8={line_lead_dv8} lead_dv9={line_lead_dv9} lead_dv10={line_lead_dv10} lead_dv11={line_lead_dv11} lead_dv12={line_lead_dv12}
+ lead_dv13={line_lead_dv13} lead_dv14={line_lead_dv14} lead_dv15={line_lead_dv15} lead_dv16={line_lead_dv16} lead_dv17={line_lead_dv17} lead_dv18={line_lead_dv18}
+ lead_dv19={line_lead_dv19} lead_dv20={line_lead_dv20} lead_dv21={line_lead_dv21} lead_dv22={line_lead_dv22} lead_dv23={line_lead_dv23} lead_dv24={line_lead_dv24}
+ lead_dv25={line_lead_dv25} lead_dv26={line_lead_dv26} lead_dv27={line_lead_dv27} lead_dv28={line_lead_dv28} lead_dv29={line_lead_dv29} lead_dv30={line_lead_dv30}
+ lead_dv31={line_lead_dv31} lead_dv32={line_lead_dv32} lead_dv33={line_lead_dv33} lead_dv34={line_lead_dv34} seg0_a_dv1={line_seg0_a_dv1} seg0_a_dv2={line_seg0_a_dv2}
+ seg0_a_dv3={line_seg0_a_dv3} seg0_a_dv4={line_seg0_a_dv4} seg0_a_dv5={line_seg0_a_dv5} seg0_a_dv6={line_seg0_a_dv6} seg0_a_dv7={line_seg0_a_dv7} seg0_a_dv8={line_seg0_a_dv8}
+ seg0_a_dv9={line_seg0_a_dv9} seg0_a_dv10={line_seg0_a_dv10} seg0_a_dv11={line_seg0_a_dv11} seg0_a_dv12={line_seg0_a_dv12} seg0_a_dv13={line_seg0_a_dv13} seg0_a_dv14={line_seg0_a_dv14}
+ seg0_a_dv15={line_seg0_a_dv15} seg0_a_dv16={line_seg0_a_dv16} seg0_a_dv17={line_seg0_a_dv17} seg0_a_dv18={line_seg0_a_dv18} seg0_a_dv19={line_seg0_a_dv19} seg0_a_dv20={line_seg0_a_dv20}
+ seg0_a_dv21={line_seg0_a_dv21} seg0_a_dv22={line_seg0_a_dv22} seg0_a_dv23={line_seg0_a_dv23} seg0_a_dv24={line_seg0_a_dv24} seg0_a_dv25={line_seg0_a_dv25} seg0_a_dv26={line_seg0_a_dv26}
+ seg0_a_dv27={line_seg0_a_dv27} seg0_a_dv28={line_seg0_a_dv28} seg0_a_dv29={line_seg0_a_dv29} seg0_a_dv30={line_seg0_a_dv30} seg0_a_dv31={line_seg0_a_dv31} seg0_a_dv32={line_seg0_a_dv32}
+ seg0_a_dv33={line_seg0_a_dv33} seg0_a_dv34={line_seg0_a_dv34} seg0_b_dv1={line_seg0_b_dv1} seg0_b_dv2={line_seg0_b_dv2} seg0_b_dv3={line_seg0_b_dv3} seg0_b_dv4={line_seg0_b_dv4}
+ seg0_b_dv5={line_seg0_b_dv5} seg0_b_dv6={line_seg0_b_dv6} seg0_b_dv7={line_seg0_b_dv7} seg0_b_dv8={line_seg0_b_dv8} seg0_b_dv9={line_seg0_b_dv9} seg0_b_dv10={line_seg0_b_dv10}
+ seg0_b_dv11={line_seg0_b_dv11} seg0_b_dv12={line_seg0_b_dv12} seg0_b_dv13={line_seg0_b_dv13} seg0_b_dv14={line_seg0_b_dv14} seg0_b_dv15={line_seg0_b_dv15} seg0_b_dv16={line_seg0_b_dv16}
+ seg0_b_dv17={line_seg0_b_dv17} seg0_b_dv18={line_seg0_b_dv18} seg0_b_dv19={line_seg0_b_dv19} seg0_b_dv20={line_seg0_b_dv20} seg0_b_dv21={line_seg0_b_dv21} seg0_b_dv22={line_seg0_b_dv22}
+ seg0_b_dv23={line_seg0_b_dv23} seg0_b_dv24={line_seg0_b_dv24} seg0_b_dv25={line_seg0_b_dv25} seg0_b_dv26={line_seg0_b_dv26} seg0_b_dv27={line_seg0_b_dv27} seg0_b_dv28={line_seg0_b_dv28}
+ seg0_b_dv29={line_seg0_b_dv29} seg0_b_dv30={line_seg0_b_dv30} seg0_b_dv31={line_seg0_b_dv31} seg0_b_dv32={line_seg0_b_dv32} seg0_b_dv33={line_seg0_b_dv33} seg0_b_dv34={line_seg0_b_dv34}
+ seg1_a_dv1={line_seg1_a_dv1} seg1_a_dv2={line_seg1_a_dv2} seg1_a_dv3={line_seg1_a_dv3} seg1_a_dv4={line_seg1_a_dv4} seg1_a_dv5={line_seg1_a_dv5} seg1_a_dv6={line_seg1_a_dv6}
+ seg1_a_dv7={line_seg1_a_dv7} seg1_a_dv8={line_seg1_a_dv8} seg1_a_dv9={line_seg1_a_dv9} seg1_a_dv10={line_seg1_a_dv10} seg1_a_dv11={line_seg1_a_dv11} seg1_a_dv12={line_seg1_a_dv12}
+ seg1_a_dv13={line_seg1_a_dv13} seg1_a_dv14={line_seg1_a_dv14} seg1_a_dv15={line_seg1_a_dv15} seg1_a_dv16={line_seg1_a_dv16} seg1_a_dv17={line_seg1_a_dv17} seg1_a_dv18={line_seg1_a_dv18}
+ seg1_a_dv19={line_seg1_a_dv19} seg1_a_dv20={line_seg1_a_dv20} seg1_a_dv21={line_seg1_a_dv21} seg1_a_dv22={line_seg1_a_dv22} seg1_a_dv23={line_seg1_a_dv23} seg1_a_dv24={line_seg1_a_dv24}
+ seg1_a_dv25={line_seg1_a_dv25} seg1_a_dv26={line_seg1_a_dv26} seg1_a_dv27={line_seg1_a_dv27} seg1_a_dv28={line_seg1_a_dv28} seg1_a_dv29={line_seg1_a_dv29} seg1_a_dv30={line_seg1_a_dv30}
+ seg1_a_dv31={line_seg1_a_dv31} seg1_a_dv32={line_seg1_a_dv32} seg1_a_dv33={line_seg1_a_dv33} seg1_a_dv34={line_seg1_a_dv34} seg1_b_dv1={line_seg1_b_dv1} seg1_b_dv2={line_seg1_b_dv2}
+ seg1_b_dv3={line_seg1_b_dv3} seg1_b_dv4={line_seg1_b_dv4} seg1_b_dv5={line_seg1_b_dv5} seg1_b_dv6={line_seg1_b_dv6} seg1_b_dv7={line_seg1_b_dv7} seg1_b_dv8={line_seg1_b_dv8}
+ seg1_b_dv9={line_seg1_b_dv9} seg1_b_dv10={line_seg1_b_dv10} seg1_b_dv11={line_seg1_b_dv11} seg1_b_dv12={line_seg1_b_dv12} seg1_b_dv13={line_seg1_b_dv13} seg1_b_dv14={line_seg1_b_dv14}
+ seg1_b_dv15={line_seg1_b_dv15} seg1_b_dv16={line_seg1_b_dv16} seg1_b_dv17={line_seg1_b_dv17} seg1_b_dv18={line_seg1_b_dv18} seg1_b_dv19={line_seg1_b_dv19} seg1_b_dv20={line_seg1_b_dv20}
+ seg1_b_dv21={line_seg1_b_dv21} seg1_b_dv22={line_seg1_b_dv22} seg1_b_dv23={line_seg1_b_dv23} seg1_b_dv24={line_seg1_b_dv24} seg1_b_dv25={line_seg1_b_dv25} seg1_b_dv26={line_seg1_b_dv26}
+ seg1_b_dv27={line_seg1_b_dv27} seg1_b_dv28={line_seg1_b_dv28} seg1_b_dv29={line_seg1_b_dv29} seg1_b_dv30={line_seg1_b_dv30} seg1_b_dv31={line_seg1_b_dv31} seg1_b_dv32={line_seg1_b_dv32}
+ seg1_b_dv33={line_seg1_b_dv33} seg1_b_dv34={line_seg1_b_dv34} seg2_a_dv1={line_seg2_a_dv1} seg2_a_dv2={line_seg2_a_dv2} seg2_a_dv3={line_seg2_a_dv3} seg2_a_dv4={line_seg2_a_dv4}
+ seg2_a_dv5={line_seg2_a_dv5} seg2_a_dv6={line_seg2_a_dv6} seg2_a_dv7={line_seg2_a_dv7} seg2_a_dv8={line_seg2_a_dv8} seg2_a_dv9={line_seg2_a_dv9} seg2_a_dv10={line_seg2_a_dv10}
+ seg2_a_dv11={line_seg2_a_dv11} seg2_a_dv12={line_seg2_a_dv12} seg2_a_dv13={line_seg2_a_dv13} seg2_a_dv14={line_seg2_a_dv14} seg2_a_dv15={line_seg2_a_dv15} seg2_a_dv16={line_seg2_a_dv16}
+ seg2_a_dv17={line_seg2_a_dv17} seg2_a_dv18={line_seg2_a_dv18} seg2_a_dv19={line_seg2_a_dv19} seg2_a_dv20={line_seg2_a_dv20} seg2_a_dv21={line_seg2_a_dv21} seg2_a_dv22={line_seg2_a_dv22}
+ seg2_a_dv23={line_seg2_a_dv23} seg2_a_dv24={line_seg2_a_dv24} seg2_a_dv25={line_seg2_a_dv25} seg2_a_dv26={line_seg2_a_dv26} seg2_a_dv27={line_seg2_a_dv27} seg2_a_dv28={line_seg2_a_dv28}
+ seg2_a_dv29={line_seg2_a_dv29} seg2_a_dv30={line_seg2_a_dv30} seg2_a_dv31={line_seg2_a_dv31} seg2_a_dv32={line_seg2_a_dv32} seg2_a_dv33={line_seg2_a_dv33} seg2_a_dv34={line_seg2_a_dv34}
+ seg2_b_dv1={line_seg2_b_dv1} seg2_b_dv2={line_seg2_b_dv2} seg2_b_dv3={line_seg2_b_dv3} seg2_b_dv4={line_seg2_b_dv4} seg2_b_dv5={line_seg2_b_dv5} seg2_b_dv6={line_seg2_b_dv6}
+ seg2_b_dv7={line_seg2_b_dv7} seg2_b_dv8={line_seg2_b_dv8} seg2_b_dv9={line_seg2_b_dv9} seg2_b_dv10={line_seg2_b_dv10} seg2_b_dv11={line_seg2_b_dv11} seg2_b_dv12={line_seg2_b_dv12}
+ seg2_b_dv13={line_seg2_b_dv13} seg2_b_dv14={line_seg2_b_dv14} seg2_b_dv15={line_seg2_b_dv15} seg2_b_dv16={line_seg2_b_dv16} seg2_b_dv17={line_seg2_b_dv17} seg2_b_dv18={line_seg2_b_dv18}
+ seg2_b_dv19={line_seg2_b_dv19} seg2_b_dv20={line_seg2_b_dv20} seg2_b_dv21={line_seg2_b_dv21} seg2_b_dv22={line_seg2_b_dv22} seg2_b_dv23={line_seg2_b_dv23} seg2_b_dv24={line_seg2_b_dv24}
+ seg2_b_dv25={line_seg2_b_dv25} seg2_b_dv26={line_seg2_b_dv26} seg2_b_dv27={line_seg2_b_dv27} seg2_b_dv28={line_seg2_b_dv28} seg2_b_dv29={line_seg2_b_dv29} seg2_b_dv30={line_seg2_b_dv30}
+ seg2_b_dv31={line_seg2_b_dv31} seg2_b_dv32={line_seg2_b_dv32} seg2_b_dv33={line_seg2_b_dv33} seg2_b_dv34={line_seg2_b_dv34} seg3_a_dv1={line_seg3_a_dv1} seg3_a_dv2={line_seg3_a_dv2}
+ seg3_a_dv3={line_seg3_a_dv3} seg3_a_dv4={line_seg3_a_dv4} seg3_a_dv5={line_seg3_a_dv5} seg3_a_dv6={line_seg3_a_dv6} seg3_a_dv7={line_seg3_a_dv7} seg3_a_dv8={line_seg3_a_dv8}
+ seg3_a_dv9={line_seg3_a_dv9} seg3_a_dv10={line_seg3_a_dv10} seg3_a_dv11={line_seg3_a_dv11} seg3_a_dv12={line_seg3_a_dv12} seg3_a_dv13={line_seg3_a_dv13} seg3_a_dv14={line_seg3_a_dv14}
+ seg3_a_dv15={line_seg3_a_dv15} seg3_a_dv16={line_seg3_a_dv16} seg3_a_dv17={line_seg3_a_dv17} seg3_a_dv18={line_seg3_a_dv18} seg3_a_dv19={line_seg3_a_dv19} seg3_a_dv20={line_seg3_a_dv20}
+ seg3_a_dv21={line_seg3_a_dv21} seg3_a_dv22={line_seg3_a_dv22} seg3_a_dv23={line_seg3_a_dv23} seg3_a_dv24={line_seg3_a_dv24} seg3_a_dv25={line_seg3_a_dv25} seg3_a_dv26={line_seg3_a_dv26}
+ seg3_a_dv27={line_seg3_a_dv27} seg3_a_dv28={line_seg3_a_dv28} seg3_a_dv29={line_seg3_a_dv29} seg3_a_dv30={line_seg3_a_dv30} seg3_a_dv31={line_seg3_a_dv31} seg3_a_dv32={line_seg3_a_dv32}
+ seg3_a_dv33={line_seg3_a_dv33} seg3_a_dv34={line_seg3_a_dv34} seg3_b_dv1={line_seg3_b_dv1} seg3_b_dv2={line_seg3_b_dv2} seg3_b_dv3={line_seg3_b_dv3} seg3_b_dv4={line_seg3_b_dv4}
+ seg3_b_dv5={line_seg3_b_dv5} seg3_b_dv6={line_seg3_b_dv6} seg3_b_dv7={line_seg3_b_dv7} seg3_b_dv8={line_seg3_b_dv8} seg3_b_dv9={line_seg3_b_dv9} seg3_b_dv10={line_seg3_b_dv10}
+ seg3_b_dv11={line_seg3_b_dv11} seg3_b_dv12={line_seg3_b_dv12} seg3_b_dv13={line_seg3_b_dv13} seg3_b_dv14={line_seg3_b_dv14} seg3_b_dv15={line_seg3_b_dv15} seg3_b_dv16={line_seg3_b_dv16}
+ seg3_b_dv17={line_seg3_b_dv17} seg3_b_dv18={line_seg3_b_dv18} seg3_b_dv19={line_seg3_b_dv19} seg3_b_dv20={line_seg3_b_dv20} seg3_b_dv21={line_seg3_b_dv21} seg3_b_dv22={line_seg3_b_dv22}
+ seg3_b_dv23={line_seg3_b_dv23} seg3_b_dv24={line_seg3_b_dv24} seg3_b_dv25={line_seg3_b_dv25} seg3_b_dv26={line_seg3_b_dv26} seg3_b_dv27={line_seg3_b_dv27} seg3_b_dv28={line_seg3_b_dv28}
+ seg3_b_dv29={line_seg3_b_dv29} seg3_b_dv30={line_seg3_b_dv30} seg3_b_dv31={line_seg3_b_dv31} seg3_b_dv32={line_seg3_b_dv32} seg3_b_dv33={line_seg3_b_dv33} seg3_b_dv34={line_seg3_b_dv34}
+ dummy_dv1={line_dummy_dv1} dummy_dv2={line_dummy_dv2} dummy_dv3={line_dummy_dv3} dummy_dv4={line_dummy_dv4} dummy_dv5={line_dummy_dv5} dummy_dv6={line_dummy_dv6}
+ dummy_dv7={line_dummy_dv7} dummy_dv8={line_dummy_dv8} dummy_dv9={line_dummy_dv9} dummy_dv10={line_dummy_dv10} dummy_dv11={line_dummy_dv11} dummy_dv12={line_dummy_dv12}
+ dummy_dv13={line_dummy_dv13} dummy_dv14={line_dummy_dv14} dummy_dv15={line_dummy_dv15} dummy_dv16={line_dummy_dv16} dummy_dv17={line_dummy_dv17} dummy_dv18={line_dummy_dv18}
+ dummy_dv19={line_dummy_dv19} dummy_dv20={line_dummy_dv20} dummy_dv21={line_dummy_dv21} dummy_dv22={line_dummy_dv22} dummy_dv23={line_dummy_dv23} dummy_dv24={line_dummy_dv24}
+ dummy_dv25={line_dummy_dv25} dummy_dv26={line_dummy_dv26} dummy_dv27={line_dummy_dv27} dummy_dv28={line_dummy_dv28} dummy_dv29={line_dummy_dv29} dummy_dv30={line_dummy_dv30}
+ dummy_dv31={line_dummy_dv31} dummy_dv32={line_dummy_dv32} dummy_dv33={line_dummy_dv33} dummy_dv34={line_dummy_dv34} buf0_dv1={line_buf0_dv1} buf0_dv2={line_buf0_dv2}
+ buf0_dv3={line_buf0_dv3} buf0_dv4={line_buf0_dv4} buf0_dv5={line_buf0_dv5} buf0_dv6={line_buf0_dv6} buf0_dv7={line_buf0_dv7} buf0_dv8={line_buf0_dv8} buf1_dv1={line_buf1_dv1} buf1_dv2={line_buf1_dv2} buf1_dv3={line_buf1_dv3} buf1_dv4={line_buf1_dv4} buf1_dv5={line_buf1_dv5} buf1_dv6={line_buf1_dv6} buf1_dv7={line_buf1_dv7} buf1_dv8={line_buf1_dv8}
+ buf2_dv1={line_buf2_dv1} buf2_dv2={line_buf2_dv2} buf2_dv3={line_buf2_dv3} buf2_dv4={line_buf2_dv4} buf2_dv5={line_buf2_dv5} buf2_dv6={line_buf2_dv6} buf2_dv7={line_buf2_dv7} buf2_dv8={line_buf2_dv8} buf3_dv1={line_buf3_dv1} buf3_dv2={line_buf3_dv2}
+ buf3_dv3={line_buf3_dv3} buf3_dv4={line_buf3_dv4} buf3_dv5={line_buf3_dv5} buf3_dv6={line_buf3_dv6} buf3_dv7={line_buf3_dv7} buf3_dv8={line_buf3_dv8} buf4_dv1={line_buf4_dv1} buf4_dv2={line_buf4_dv2} buf4_dv3={line_buf4_dv3} buf4_dv4={line_buf4_dv4} buf4_dv5={line_buf4_dv5} buf4_dv6={line_buf4_dv6} buf4_dv7={line_buf4_dv7} buf4_dv8={line_buf4_dv8}
+ mux1_dv1={line_mux1_dv1} mux1_dv2={line_mux1_dv2} mux1_dv3={line_mux1_dv3} mux1_dv4={line_mux1_dv4} mux1_dv5={line_mux1_dv5} mux1_dv6={line_mux1_dv6}
+ mux1_dv7={line_mux1_dv7} mux1_dv8={line_mux1_dv8} mux1_dv9={line_mux1_dv9} mux1_dv10={line_mux1_dv10} mux1_dv11={line_mux1_dv11} mux1_dv12={line_mux1_dv12}
+ mux1_dv13={line_mux1_dv13} mux1_dv14={line_mux1_dv14} mux1_dv15={line_mux1_dv15} mux1_dv16={line_mux1_dv16} mux1_dv17={line_mux1_dv17} mux1_dv18={line_mux1_dv18} mux1_dv19={line_mux1_dv19} mux1_dv20={line_mux1_dv20} mux2_dv1={line_mux2_dv1} mux2_dv2={line_mux2_dv2} mux2_dv3={line_mux2_dv3} mux2_dv4={line_mux2_dv4}
+ mux2_dv5={line_mux2_dv5} mux2_dv6={line_mux2_dv6} mux2_dv7={line_mux2_dv7} mux2_dv8={line_mux2_dv8} mux2_dv9={line_mux2_dv9} mux2_dv10={line_mux2_dv10}
+ mux2_dv11={line_mux2_dv11} mux2_dv12={line_mux2_dv12} mux2_dv13={line_mux2_dv13} mux2_dv14={line_mux2_dv14} mux2_dv15={line_mux2_dv15} mux2_dv16={line_mux2_dv16} mux2_dv17={line_mux2_dv17} mux2_dv18={line_mux2_dv18} mux2_dv19={line_mux2_dv19} mux2_dv20={line_mux2_dv20} mux3_dv1={line_mux3_dv1} mux3_dv2={line_mux3_dv2}
+ mux3_dv3={line_mux3_dv3} mux3_dv4={line_mux3_dv4} mux3_dv5={line_mux3_dv5} mux3_dv6={line_mux3_dv6} mux3_dv7={line_mux3_dv7} mux3_dv8={line_mux3_dv8}
+ mux3_dv9={line_mux3_dv9} mux3_dv10={line_mux3_dv10} mux3_dv11={line_mux3_dv11} mux3_dv12={line_mux3_dv12} mux3_dv13={line_mux3_dv13} mux3_dv14={line_mux3_dv14} mux3_dv15={line_mux3_dv15} mux3_dv16={line_mux3_dv16} mux3_dv17={line_mux3_dv17} mux3_dv18={line_mux3_dv18} mux3_dv19={line_mux3_dv19} mux3_dv20={line_mux3_dv20}

* Code drivers, held at the lock code
xdrv c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ cg0 cg1 cg2 cg3 cg4
+ fg0 fg1 fg2 fg3 fg4 fg5 fg6 fg7 fg8 fg9 fg10 fg11 fg12 fg13 fg14 fg15
+ fg16 fg17 fg18 fg19 fg20 fg21 fg22 fg23 fg24 fg25 fg26 fg27 fg28 fg29 fg30 fg31
+ vdd_dll vss_dll dll_code_drv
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

* Top-level nets
cw_lin_t lin_t vss_dll {0.15e-15*cap_scale}
cw_lin_c lin_c vss_dll {0.15e-15*cap_scale}

* Reference clock load, the divider's input inverter
cck_ref ck_ref vss_dll {0.3e-15*cap_scale}

* Phase routes and lane loads
cph0 ph0 0 {36e-15*cap_scale}
cph90 ph90 0 {36e-15*cap_scale}
cph180 ph180 0 {36e-15*cap_scale}
cph270 ph270 0 {36e-15*cap_scale}

* Detector muxes, wired as in the detector
xmux_a tap0_t tap4_t vss_dll fan_a vdd_dll vss_dll dll_pd_mux
+ dv1={mux_a_dv1} dv2={mux_a_dv2} dv3={mux_a_dv3} dv4={mux_a_dv4} dv5={mux_a_dv5} dv6={mux_a_dv6} dv7={mux_a_dv7} dv8={mux_a_dv8}
+ dv9={mux_a_dv9} dv10={mux_a_dv10} dv11={mux_a_dv11} dv12={mux_a_dv12} dv13={mux_a_dv13} dv14={mux_a_dv14} dv15={mux_a_dv15} dv16={mux_a_dv16} dv17={mux_a_dv17} dv18={mux_a_dv18} dv19={mux_a_dv19} dv20={mux_a_dv20}
xmux_b tap4_t tap0_t vss_dll fan_b vdd_dll vss_dll dll_pd_mux
+ dv1={mux_b_dv1} dv2={mux_b_dv2} dv3={mux_b_dv3} dv4={mux_b_dv4} dv5={mux_b_dv5} dv6={mux_b_dv6} dv7={mux_b_dv7} dv8={mux_b_dv8}
+ dv9={mux_b_dv9} dv10={mux_b_dv10} dv11={mux_b_dv11} dv12={mux_b_dv12} dv13={mux_b_dv13} dv14={mux_b_dv14} dv15={mux_b_dv15} dv16={mux_b_dv16} dv17={mux_b_dv17} dv18={mux_b_dv18} dv19={mux_b_dv19} dv20={mux_b_dv20}

* Detector input routes
cw_in0 tap0_t vss_dll {0.5e-15*cap_scale*arb_wire_scale}
cw_in4 tap4_t vss_dll {0.5e-15*cap_scale*arb_wire_scale}

* Fan-out stand-in, the detector's 2.5 fF bank route and 17 arbiter inputs of about 0.14 fF
cfan_a fan_a vss_dll {(2.5e-15*arb_wire_scale+2.4e-15)*cap_scale}
cfan_b fan_b vss_dll {(2.5e-15*arb_wire_scale+2.4e-15)*cap_scale}

* Code sources
.include @CODES@

.save v(ck_src) v(tap0_t) v(xline.tap1_t) v(xline.tap2_t) v(xline.tap3_t) v(tap4_t) v(ph0) v(ph90) v(ph180) v(ph270)
+ v(vdd_dll) v(vss_dll)
.tran @STEP@ @STOP@ 0 @STEP@

.control
set wr_singlescale
set wr_vecnames
run
let rail = v(vdd_dll) - v(vss_dll)
wrdata @WAVES@ v(ck_src) v(tap0_t) v(xline.tap1_t) v(xline.tap2_t) v(xline.tap3_t) v(tap4_t) v(ph0) v(ph90) v(ph180) v(ph270) rail
.endc

.end
