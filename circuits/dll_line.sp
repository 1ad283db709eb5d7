* Delay line

.include dll_segment.sp

.subckt dll_line lin_t lin_c tap0_t tap0_c tap4_t tap4_c ph0 ph90 ph180 ph270 c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vdd vss
+ lead_dv1=0 lead_dv2=0 lead_dv3=0 lead_dv4=0 lead_dv5=0 lead_dv6=0 lead_dv7=0 lead_dv8=0 lead_dv9=0 lead_dv10=0
+ lead_dv11=0 lead_dv12=0 lead_dv13=0 lead_dv14=0 lead_dv15=0 lead_dv16=0 lead_dv17=0 lead_dv18=0 lead_dv19=0 lead_dv20=0
+ lead_dv21=0 lead_dv22=0 lead_dv23=0 lead_dv24=0 lead_dv25=0 lead_dv26=0 lead_dv27=0 lead_dv28=0 lead_dv29=0 lead_dv30=0
+ lead_dv31=0 lead_dv32=0 lead_dv33=0 lead_dv34=0 seg0_a_dv1=0 seg0_a_dv2=0 seg0_a_dv3=0 seg0_a_dv4=0 seg0_a_dv5=0 seg0_a_dv6=0
+ seg0_a_dv7=0 seg0_a_dv8=0 seg0_a_dv9=0 seg0_a_dv10=0 seg0_a_dv11=0 seg0_a_dv12=0 seg0_a_dv13=0 seg0_a_dv14=0 seg0_a_dv15=0 seg0_a_dv16=0
+ seg0_a_dv17=0 seg0_a_dv18=0 seg0_a_dv19=0 seg0_a_dv20=0 seg0_a_dv21=0 seg0_a_dv22=0 seg0_a_dv23=0 seg0_a_dv24=0 seg0_a_dv25=0 seg0_a_dv26=0
+ seg0_a_dv27=0 seg0_a_dv28=0 seg0_a_dv29=0 seg0_a_dv30=0 seg0_a_dv31=0 seg0_a_dv32=0 seg0_a_dv33=0 seg0_a_dv34=0 seg0_b_dv1=0 seg0_b_dv2=0
+ seg0_b_dv3=0 seg0_b_dv4=0 seg0_b_dv5=0 seg0_b_dv6=0 seg0_b_dv7=0 seg0_b_dv8=0 seg0_b_dv9=0 seg0_b_dv10=0 seg0_b_dv11=0 seg0_b_dv12=0
+ seg0_b_dv13=0 seg0_b_dv14=0 seg0_b_dv15=0 seg0_b_dv16=0 seg0_b_dv17=0 seg0_b_dv18=0 seg0_b_dv19=0 seg0_b_dv20=0 seg0_b_dv21=0 seg0_b_dv22=0
+ seg0_b_dv23=0 seg0_b_dv24=0 seg0_b_dv25=0 seg0_b_dv26=0 seg0_b_dv27=0 seg0_b_dv28=0 seg0_b_dv29=0 seg0_b_dv30=0 seg0_b_dv31=0 seg0_b_dv32=0
+ seg0_b_dv33=0 seg0_b_dv34=0 seg1_a_dv1=0 seg1_a_dv2=0 seg1_a_dv3=0 seg1_a_dv4=0 seg1_a_dv5=0 seg1_a_dv6=0 seg1_a_dv7=0 seg1_a_dv8=0
+ seg1_a_dv9=0 seg1_a_dv10=0 seg1_a_dv11=0 seg1_a_dv12=0 seg1_a_dv13=0 seg1_a_dv14=0 seg1_a_dv15=0 seg1_a_dv16=0 seg1_a_dv17=0 seg1_a_dv18=0
+ seg1_a_dv19=0 seg1_a_dv20=0 seg1_a_dv21=0 seg1_a_dv22=0 seg1_a_dv23=0 seg1_a_dv24=0 seg1_a_dv25=0 seg1_a_dv26=0 seg1_a_dv27=0 seg1_a_dv28=0
+ seg1_a_dv29=0 seg1_a_dv30=0 seg1_a_dv31=0 seg1_a_dv32=0 seg1_a_dv33=0 seg1_a_dv34=0 seg1_b_dv1=0 seg1_b_dv2=0 seg1_b_dv3=0 seg1_b_dv4=0
+ seg1_b_dv5=0 seg1_b_dv6=0 seg1_b_dv7=0 seg1_b_dv8=0 seg1_b_dv9=0 seg1_b_dv10=0 seg1_b_dv11=0 seg1_b_dv12=0 seg1_b_dv13=0 seg1_b_dv14=0
+ seg1_b_dv15=0 seg1_b_dv16=0 seg1_b_dv17=0 seg1_b_dv18=0 seg1_b_dv19=0 seg1_b_dv20=0 seg1_b_dv21=0 seg1_b_dv22=0 seg1_b_dv23=0 seg1_b_dv24=0
+ seg1_b_dv25=0 seg1_b_dv26=0 seg1_b_dv27=0 seg1_b_dv28=0 seg1_b_dv29=0 seg1_b_dv30=0 seg1_b_dv31=0 seg1_b_dv32=0 seg1_b_dv33=0 seg1_b_dv34=0
+ seg2_a_dv1=0 seg2_a_dv2=0 seg2_a_dv3=0 seg2_a_dv4=0 seg2_a_dv5=0 seg2_a_dv6=0 seg2_a_dv7=0 seg2_a_dv8=0 seg2_a_dv9=0 seg2_a_dv10=0
+ seg2_a_dv11=0 seg2_a_dv12=0 seg2_a_dv13=0 seg2_a_dv14=0 seg2_a_dv15=0 seg2_a_dv16=0 seg2_a_dv17=0 seg2_a_dv18=0 seg2_a_dv19=0 seg2_a_dv20=0
+ seg2_a_dv21=0 seg2_a_dv22=0 seg2_a_dv23=0 seg2_a_dv24=0 seg2_a_dv25=0 seg2_a_dv26=0 seg2_a_dv27=0 seg2_a_dv28=0 seg2_a_dv29=0 seg2_a_dv30=0
+ seg2_a_dv31=0 seg2_a_dv32=0 seg2_a_dv33=0 seg2_a_dv34=0 seg2_b_dv1=0 seg2_b_dv2=0 seg2_b_dv3=0 seg2_b_dv4=0 seg2_b_dv5=0 seg2_b_dv6=0
+ seg2_b_dv7=0 seg2_b_dv8=0 seg2_b_dv9=0 seg2_b_dv10=0 seg2_b_dv11=0 seg2_b_dv12=0 seg2_b_dv13=0 seg2_b_dv14=0 seg2_b_dv15=0 seg2_b_dv16=0
+ seg2_b_dv17=0 seg2_b_dv18=0 seg2_b_dv19=0 seg2_b_dv20=0 seg2_b_dv21=0 seg2_b_dv22=0 seg2_b_dv23=0 seg2_b_dv24=0 seg2_b_dv25=0 seg2_b_dv26=0
+ seg2_b_dv27=0 seg2_b_dv28=0 seg2_b_dv29=0 seg2_b_dv30=0 seg2_b_dv31=0 seg2_b_dv32=0 seg2_b_dv33=0 seg2_b_dv34=0 seg3_a_dv1=0 seg3_a_dv2=0
+ seg3_a_dv3=0 seg3_a_dv4=0 seg3_a_dv5=0 seg3_a_dv6=0 seg3_a_dv7=0 seg3_a_dv8=0 seg3_a_dv9=0 seg3_a_dv10=0 seg3_a_dv11=0 seg3_a_dv12=0
+ seg3_a_dv13=0 seg3_a_dv14=0 seg3_a_dv15=0 seg3_a_dv16=0 seg3_a_dv17=0 seg3_a_dv18=0 seg3_a_dv19=0 seg3_a_dv20=0 seg3_a_dv21=0 seg3_a_dv22=0
+ seg3_a_dv23=0 seg3_a_dv24=0 seg3_a_dv25=0 seg3_a_dv26=0 seg3_a_dv27=0 seg3_a_dv28=0 seg3_a_dv29=0 seg3_a_dv30=0 seg3_a_dv31=0 seg3_a_dv32=0
+ seg3_a_dv33=0 seg3_a_dv34=0 seg3_b_dv1=0 seg3_b_dv2=0 seg3_b_dv3=0 seg3_b_dv4=0 seg3_b_dv5=0 seg3_b_dv6=0 seg3_b_dv7=0 seg3_b_dv8=0
+ seg3_b_dv9=0 seg3_b_dv10=0 seg3_b_dv11=0 seg3_b_dv12=0 seg3_b_dv13=0 seg3_b_dv14=0 seg3_b_dv15=0 seg3_b_dv16=0 seg3_b_dv17=0 seg3_b_dv18=0
+ seg3_b_dv19=0 seg3_b_dv20=0 seg3_b_dv21=0 seg3_b_dv22=0 seg3_b_dv23=0 seg3_b_dv24=0 seg3_b_dv25=0 seg3_b_dv26=0 seg3_b_dv27=0 seg3_b_dv28=0
+ seg3_b_dv29=0 seg3_b_dv30=0 seg3_b_dv31=0 seg3_b_dv32=0 seg3_b_dv33=0 seg3_b_dv34=0 dummy_dv1=0 dummy_dv2=0 dummy_dv3=0 dummy_dv4=0
+ dummy_dv5=0 dummy_dv6=0 dummy_dv7=0 dummy_dv8=0 dummy_dv9=0 dummy_dv10=0 dummy_dv11=0 dummy_dv12=0 dummy_dv13=0 dummy_dv14=0
+ dummy_dv15=0 dummy_dv16=0 dummy_dv17=0 dummy_dv18=0 dummy_dv19=0 dummy_dv20=0 dummy_dv21=0 dummy_dv22=0 dummy_dv23=0 dummy_dv24=0
+ dummy_dv25=0 dummy_dv26=0 dummy_dv27=0 dummy_dv28=0 dummy_dv29=0 dummy_dv30=0 dummy_dv31=0 dummy_dv32=0 dummy_dv33=0 dummy_dv34=0
+ buf0_dv1=0 buf0_dv2=0 buf0_dv3=0 buf0_dv4=0 buf0_dv5=0 buf0_dv6=0 buf0_dv7=0 buf0_dv8=0 buf1_dv1=0 buf1_dv2=0 buf1_dv3=0 buf1_dv4=0 buf1_dv5=0 buf1_dv6=0 buf1_dv7=0 buf1_dv8=0 buf2_dv1=0 buf2_dv2=0
+ buf2_dv3=0 buf2_dv4=0 buf2_dv5=0 buf2_dv6=0 buf2_dv7=0 buf2_dv8=0 buf3_dv1=0 buf3_dv2=0 buf3_dv3=0 buf3_dv4=0 buf3_dv5=0 buf3_dv6=0 buf3_dv7=0 buf3_dv8=0 buf4_dv1=0 buf4_dv2=0 buf4_dv3=0 buf4_dv4=0 buf4_dv5=0 buf4_dv6=0 buf4_dv7=0 buf4_dv8=0
+ mux1_dv1=0 mux1_dv2=0 mux1_dv3=0 mux1_dv4=0 mux1_dv5=0 mux1_dv6=0 mux1_dv7=0 mux1_dv8=0 mux1_dv9=0 mux1_dv10=0
+ mux1_dv11=0 mux1_dv12=0 mux1_dv13=0 mux1_dv14=0 mux1_dv15=0 mux1_dv16=0 mux1_dv17=0 mux1_dv18=0 mux1_dv19=0 mux1_dv20=0 mux2_dv1=0 mux2_dv2=0 mux2_dv3=0 mux2_dv4=0 mux2_dv5=0 mux2_dv6=0
+ mux2_dv7=0 mux2_dv8=0 mux2_dv9=0 mux2_dv10=0 mux2_dv11=0 mux2_dv12=0 mux2_dv13=0 mux2_dv14=0 mux2_dv15=0 mux2_dv16=0 mux2_dv17=0 mux2_dv18=0 mux2_dv19=0 mux2_dv20=0 mux3_dv1=0 mux3_dv2=0
+ mux3_dv3=0 mux3_dv4=0 mux3_dv5=0 mux3_dv6=0 mux3_dv7=0 mux3_dv8=0 mux3_dv9=0 mux3_dv10=0 mux3_dv11=0 mux3_dv12=0
+ mux3_dv13=0 mux3_dv14=0 mux3_dv15=0 mux3_dv16=0 mux3_dv17=0 mux3_dv18=0 mux3_dv19=0 mux3_dv20=0

* Lead cell, loaded like a segment's cell B
xlead lin_t lin_c tap0_t tap0_c c0 c1 c2 c3 c4
+ f2 f6 f10 f14 f18 f22 f26 f30
+ f3 f7 f11 f15 f19 f23 f27 f31
+ vdd vss dll_delay_cell
+ dv1={lead_dv1} dv2={lead_dv2} dv3={lead_dv3} dv4={lead_dv4} dv5={lead_dv5} dv6={lead_dv6} dv7={lead_dv7} dv8={lead_dv8}
+ dv9={lead_dv9} dv10={lead_dv10} dv11={lead_dv11} dv12={lead_dv12} dv13={lead_dv13} dv14={lead_dv14} dv15={lead_dv15} dv16={lead_dv16}
+ dv17={lead_dv17} dv18={lead_dv18} dv19={lead_dv19} dv20={lead_dv20} dv21={lead_dv21} dv22={lead_dv22} dv23={lead_dv23} dv24={lead_dv24}
+ dv25={lead_dv25} dv26={lead_dv26} dv27={lead_dv27} dv28={lead_dv28} dv29={lead_dv29} dv30={lead_dv30} dv31={lead_dv31} dv32={lead_dv32}
+ dv33={lead_dv33} dv34={lead_dv34}

* Segments
xseg0 tap0_t tap0_c tap1_t tap1_c c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vdd vss dll_segment
+ a_dv1={seg0_a_dv1} a_dv2={seg0_a_dv2} a_dv3={seg0_a_dv3} a_dv4={seg0_a_dv4} a_dv5={seg0_a_dv5} a_dv6={seg0_a_dv6}
+ a_dv7={seg0_a_dv7} a_dv8={seg0_a_dv8} a_dv9={seg0_a_dv9} a_dv10={seg0_a_dv10} a_dv11={seg0_a_dv11} a_dv12={seg0_a_dv12}
+ a_dv13={seg0_a_dv13} a_dv14={seg0_a_dv14} a_dv15={seg0_a_dv15} a_dv16={seg0_a_dv16} a_dv17={seg0_a_dv17} a_dv18={seg0_a_dv18}
+ a_dv19={seg0_a_dv19} a_dv20={seg0_a_dv20} a_dv21={seg0_a_dv21} a_dv22={seg0_a_dv22} a_dv23={seg0_a_dv23} a_dv24={seg0_a_dv24}
+ a_dv25={seg0_a_dv25} a_dv26={seg0_a_dv26} a_dv27={seg0_a_dv27} a_dv28={seg0_a_dv28} a_dv29={seg0_a_dv29} a_dv30={seg0_a_dv30}
+ a_dv31={seg0_a_dv31} a_dv32={seg0_a_dv32} a_dv33={seg0_a_dv33} a_dv34={seg0_a_dv34} b_dv1={seg0_b_dv1} b_dv2={seg0_b_dv2}
+ b_dv3={seg0_b_dv3} b_dv4={seg0_b_dv4} b_dv5={seg0_b_dv5} b_dv6={seg0_b_dv6} b_dv7={seg0_b_dv7} b_dv8={seg0_b_dv8}
+ b_dv9={seg0_b_dv9} b_dv10={seg0_b_dv10} b_dv11={seg0_b_dv11} b_dv12={seg0_b_dv12} b_dv13={seg0_b_dv13} b_dv14={seg0_b_dv14}
+ b_dv15={seg0_b_dv15} b_dv16={seg0_b_dv16} b_dv17={seg0_b_dv17} b_dv18={seg0_b_dv18} b_dv19={seg0_b_dv19} b_dv20={seg0_b_dv20}
+ b_dv21={seg0_b_dv21} b_dv22={seg0_b_dv22} b_dv23={seg0_b_dv23} b_dv24={seg0_b_dv24} b_dv25={seg0_b_dv25} b_dv26={seg0_b_dv26}
+ b_dv27={seg0_b_dv27} b_dv28={seg0_b_dv28} b_dv29={seg0_b_dv29} b_dv30={seg0_b_dv30} b_dv31={seg0_b_dv31} b_dv32={seg0_b_dv32}
+ b_dv33={seg0_b_dv33} b_dv34={seg0_b_dv34}
xseg1 tap1_t tap1_c tap2_t tap2_c c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vdd vss dll_segment
+ a_dv1={seg1_a_dv1} a_dv2={seg1_a_dv2} a_dv3={seg1_a_dv3} a_dv4={seg1_a_dv4} a_dv5={seg1_a_dv5} a_dv6={seg1_a_dv6}
+ a_dv7={seg1_a_dv7} a_dv8={seg1_a_dv8} a_dv9={seg1_a_dv9} a_dv10={seg1_a_dv10} a_dv11={seg1_a_dv11} a_dv12={seg1_a_dv12}
+ a_dv13={seg1_a_dv13} a_dv14={seg1_a_dv14} a_dv15={seg1_a_dv15} a_dv16={seg1_a_dv16} a_dv17={seg1_a_dv17} a_dv18={seg1_a_dv18}
+ a_dv19={seg1_a_dv19} a_dv20={seg1_a_dv20} a_dv21={seg1_a_dv21} a_dv22={seg1_a_dv22} a_dv23={seg1_a_dv23} a_dv24={seg1_a_dv24}
+ a_dv25={seg1_a_dv25} a_dv26={seg1_a_dv26} a_dv27={seg1_a_dv27} a_dv28={seg1_a_dv28} a_dv29={seg1_a_dv29} a_dv30={seg1_a_dv30}
+ a_dv31={seg1_a_dv31} a_dv32={seg1_a_dv32} a_dv33={seg1_a_dv33} a_dv34={seg1_a_dv34} b_dv1={seg1_b_dv1} b_dv2={seg1_b_dv2}
+ b_dv3={seg1_b_dv3} b_dv4={seg1_b_dv4} b_dv5={seg1_b_dv5} b_dv6={seg1_b_dv6} b_dv7={seg1_b_dv7} b_dv8={seg1_b_dv8}
+ b_dv9={seg1_b_dv9} b_dv10={seg1_b_dv10} b_dv11={seg1_b_dv11} b_dv12={seg1_b_dv12} b_dv13={seg1_b_dv13} b_dv14={seg1_b_dv14}
+ b_dv15={seg1_b_dv15} b_dv16={seg1_b_dv16} b_dv17={seg1_b_dv17} b_dv18={seg1_b_dv18} b_dv19={seg1_b_dv19} b_dv20={seg1_b_dv20}
+ b_dv21={seg1_b_dv21} b_dv22={seg1_b_dv22} b_dv23={seg1_b_dv23} b_dv24={seg1_b_dv24} b_dv25={seg1_b_dv25} b_dv26={seg1_b_dv26}
+ b_dv27={seg1_b_dv27} b_dv28={seg1_b_dv28} b_dv29={seg1_b_dv29} b_dv30={seg1_b_dv30} b_dv31={seg1_b_dv31} b_dv32={seg1_b_dv32}
+ b_dv33={seg1_b_dv33} b_dv34={seg1_b_dv34}
xseg2 tap2_t tap2_c tap3_t tap3_c c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vdd vss dll_segment
+ a_dv1={seg2_a_dv1} a_dv2={seg2_a_dv2} a_dv3={seg2_a_dv3} a_dv4={seg2_a_dv4} a_dv5={seg2_a_dv5} a_dv6={seg2_a_dv6}
+ a_dv7={seg2_a_dv7} a_dv8={seg2_a_dv8} a_dv9={seg2_a_dv9} a_dv10={seg2_a_dv10} a_dv11={seg2_a_dv11} a_dv12={seg2_a_dv12}
+ a_dv13={seg2_a_dv13} a_dv14={seg2_a_dv14} a_dv15={seg2_a_dv15} a_dv16={seg2_a_dv16} a_dv17={seg2_a_dv17} a_dv18={seg2_a_dv18}
+ a_dv19={seg2_a_dv19} a_dv20={seg2_a_dv20} a_dv21={seg2_a_dv21} a_dv22={seg2_a_dv22} a_dv23={seg2_a_dv23} a_dv24={seg2_a_dv24}
+ a_dv25={seg2_a_dv25} a_dv26={seg2_a_dv26} a_dv27={seg2_a_dv27} a_dv28={seg2_a_dv28} a_dv29={seg2_a_dv29} a_dv30={seg2_a_dv30}
+ a_dv31={seg2_a_dv31} a_dv32={seg2_a_dv32} a_dv33={seg2_a_dv33} a_dv34={seg2_a_dv34} b_dv1={seg2_b_dv1} b_dv2={seg2_b_dv2}
+ b_dv3={seg2_b_dv3} b_dv4={seg2_b_dv4} b_dv5={seg2_b_dv5} b_dv6={seg2_b_dv6} b_dv7={seg2_b_dv7} b_dv8={seg2_b_dv8}
+ b_dv9={seg2_b_dv9} b_dv10={seg2_b_dv10} b_dv11={seg2_b_dv11} b_dv12={seg2_b_dv12} b_dv13={seg2_b_dv13} b_dv14={seg2_b_dv14}
+ b_dv15={seg2_b_dv15} b_dv16={seg2_b_dv16} b_dv17={seg2_b_dv17} b_dv18={seg2_b_dv18} b_dv19={seg2_b_dv19} b_dv20={seg2_b_dv20}
+ b_dv21={seg2_b_dv21} b_dv22={seg2_b_dv22} b_dv23={seg2_b_dv23} b_dv24={seg2_b_dv24} b_dv25={seg2_b_dv25} b_dv26={seg2_b_dv26}
+ b_dv27={seg2_b_dv27} b_dv28={seg2_b_dv28} b_dv29={seg2_b_dv29} b_dv30={seg2_b_dv30} b_dv31={seg2_b_dv31} b_dv32={seg2_b_dv32}
+ b_dv33={seg2_b_dv33} b_dv34={seg2_b_dv34}
xseg3 tap3_t tap3_c tap4_t tap4_c c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vdd vss dll_segment
+ a_dv1={seg3_a_dv1} a_dv2={seg3_a_dv2} a_dv3={seg3_a_dv3} a_dv4={seg3_a_dv4} a_dv5={seg3_a_dv5} a_dv6={seg3_a_dv6}
+ a_dv7={seg3_a_dv7} a_dv8={seg3_a_dv8} a_dv9={seg3_a_dv9} a_dv10={seg3_a_dv10} a_dv11={seg3_a_dv11} a_dv12={seg3_a_dv12}
+ a_dv13={seg3_a_dv13} a_dv14={seg3_a_dv14} a_dv15={seg3_a_dv15} a_dv16={seg3_a_dv16} a_dv17={seg3_a_dv17} a_dv18={seg3_a_dv18}
+ a_dv19={seg3_a_dv19} a_dv20={seg3_a_dv20} a_dv21={seg3_a_dv21} a_dv22={seg3_a_dv22} a_dv23={seg3_a_dv23} a_dv24={seg3_a_dv24}
+ a_dv25={seg3_a_dv25} a_dv26={seg3_a_dv26} a_dv27={seg3_a_dv27} a_dv28={seg3_a_dv28} a_dv29={seg3_a_dv29} a_dv30={seg3_a_dv30}
+ a_dv31={seg3_a_dv31} a_dv32={seg3_a_dv32} a_dv33={seg3_a_dv33} a_dv34={seg3_a_dv34} b_dv1={seg3_b_dv1} b_dv2={seg3_b_dv2}
+ b_dv3={seg3_b_dv3} b_dv4={seg3_b_dv4} b_dv5={seg3_b_dv5} b_dv6={seg3_b_dv6} b_dv7={seg3_b_dv7} b_dv8={seg3_b_dv8}
+ b_dv9={seg3_b_dv9} b_dv10={seg3_b_dv10} b_dv11={seg3_b_dv11} b_dv12={seg3_b_dv12} b_dv13={seg3_b_dv13} b_dv14={seg3_b_dv14}
+ b_dv15={seg3_b_dv15} b_dv16={seg3_b_dv16} b_dv17={seg3_b_dv17} b_dv18={seg3_b_dv18} b_dv19={seg3_b_dv19} b_dv20={seg3_b_dv20}
+ b_dv21={seg3_b_dv21} b_dv22={seg3_b_dv22} b_dv23={seg3_b_dv23} b_dv24={seg3_b_dv24} b_dv25={seg3_b_dv25} b_dv26={seg3_b_dv26}
+ b_dv27={seg3_b_dv27} b_dv28={seg3_b_dv28} b_dv29={seg3_b_dv29} b_dv30={seg3_b_dv30} b_dv31={seg3_b_dv31} b_dv32={seg3_b_dv32}
+ b_dv33={seg3_b_dv33} b_dv34={seg3_b_dv34}

* Dummy next cell on tap4, loaded like a segment's cell A
xdummy tap4_t tap4_c next_t next_c c0 c1 c2 c3 c4
+ f0 f4 f8 f12 f16 f20 f24 f28
+ f1 f5 f9 f13 f17 f21 f25 f29
+ vdd vss dll_delay_cell
+ dv1={dummy_dv1} dv2={dummy_dv2} dv3={dummy_dv3} dv4={dummy_dv4} dv5={dummy_dv5} dv6={dummy_dv6} dv7={dummy_dv7} dv8={dummy_dv8}
+ dv9={dummy_dv9} dv10={dummy_dv10} dv11={dummy_dv11} dv12={dummy_dv12} dv13={dummy_dv13} dv14={dummy_dv14} dv15={dummy_dv15} dv16={dummy_dv16}
+ dv17={dummy_dv17} dv18={dummy_dv18} dv19={dummy_dv19} dv20={dummy_dv20} dv21={dummy_dv21} dv22={dummy_dv22} dv23={dummy_dv23} dv24={dummy_dv24}
+ dv25={dummy_dv25} dv26={dummy_dv26} dv27={dummy_dv27} dv28={dummy_dv28} dv29={dummy_dv29} dv30={dummy_dv30} dv31={dummy_dv31} dv32={dummy_dv32}
+ dv33={dummy_dv33} dv34={dummy_dv34}

* Phase buffers, and a dummy on tap4
xbuf0 tap0_t ph0 vdd vss dll_phase_buf
+ dv1={buf0_dv1} dv2={buf0_dv2} dv3={buf0_dv3} dv4={buf0_dv4} dv5={buf0_dv5} dv6={buf0_dv6} dv7={buf0_dv7} dv8={buf0_dv8}
xbuf1 tap1_t ph90 vdd vss dll_phase_buf
+ dv1={buf1_dv1} dv2={buf1_dv2} dv3={buf1_dv3} dv4={buf1_dv4} dv5={buf1_dv5} dv6={buf1_dv6} dv7={buf1_dv7} dv8={buf1_dv8}
xbuf2 tap2_t ph180 vdd vss dll_phase_buf
+ dv1={buf2_dv1} dv2={buf2_dv2} dv3={buf2_dv3} dv4={buf2_dv4} dv5={buf2_dv5} dv6={buf2_dv6} dv7={buf2_dv7} dv8={buf2_dv8}
xbuf3 tap3_t ph270 vdd vss dll_phase_buf
+ dv1={buf3_dv1} dv2={buf3_dv2} dv3={buf3_dv3} dv4={buf3_dv4} dv5={buf3_dv5} dv6={buf3_dv6} dv7={buf3_dv7} dv8={buf3_dv8}
xbuf4 tap4_t ph360 vdd vss dll_phase_buf
+ dv1={buf4_dv1} dv2={buf4_dv2} dv3={buf4_dv3} dv4={buf4_dv4} dv5={buf4_dv5} dv6={buf4_dv6} dv7={buf4_dv7} dv8={buf4_dv8}
Cph360 ph360 vss {36e-15*cap_scale}

* Dummy detector muxes, so every tap carries two mux inputs
* The real muxes on tap0 and tap4 sit in the detector.
xmux1 tap1_t tap1_t vss mux1 vdd vss dll_pd_mux
+ dv1={mux1_dv1} dv2={mux1_dv2} dv3={mux1_dv3} dv4={mux1_dv4} dv5={mux1_dv5} dv6={mux1_dv6} dv7={mux1_dv7}
+ dv8={mux1_dv8} dv9={mux1_dv9} dv10={mux1_dv10} dv11={mux1_dv11} dv12={mux1_dv12} dv13={mux1_dv13} dv14={mux1_dv14} dv15={mux1_dv15} dv16={mux1_dv16} dv17={mux1_dv17} dv18={mux1_dv18} dv19={mux1_dv19} dv20={mux1_dv20}
xmux2 tap2_t tap2_t vss mux2 vdd vss dll_pd_mux
+ dv1={mux2_dv1} dv2={mux2_dv2} dv3={mux2_dv3} dv4={mux2_dv4} dv5={mux2_dv5} dv6={mux2_dv6} dv7={mux2_dv7}
+ dv8={mux2_dv8} dv9={mux2_dv9} dv10={mux2_dv10} dv11={mux2_dv11} dv12={mux2_dv12} dv13={mux2_dv13} dv14={mux2_dv14} dv15={mux2_dv15} dv16={mux2_dv16} dv17={mux2_dv17} dv18={mux2_dv18} dv19={mux2_dv19} dv20={mux2_dv20}
xmux3 tap3_t tap3_t vss mux3 vdd vss dll_pd_mux
+ dv1={mux3_dv1} dv2={mux3_dv2} dv3={mux3_dv3} dv4={mux3_dv4} dv5={mux3_dv5} dv6={mux3_dv6} dv7={mux3_dv7}
+ dv8={mux3_dv8} dv9={mux3_dv9} dv10={mux3_dv10} dv11={mux3_dv11} dv12={mux3_dv12} dv13={mux3_dv13} dv14={mux3_dv14} dv15={mux3_dv15} dv16={mux3_dv16} dv17={mux3_dv17} dv18={mux3_dv18} dv19={mux3_dv19} dv20={mux3_dv20}

* Wire loads
* Taps 1 to 3 carry a stub equal to the detector's input route on tap0 and tap4, so the segments stay balanced.
Cw_stub1 tap1_t vss {0.5e-15*cap_scale}
Cw_stub2 tap2_t vss {0.5e-15*cap_scale}
Cw_stub3 tap3_t vss {0.5e-15*cap_scale}
Cw_mux1 mux1 vss {0.15e-15*cap_scale}
Cw_mux2 mux2 vss {0.15e-15*cap_scale}
Cw_mux3 mux3 vss {0.15e-15*cap_scale}

.ends dll_line
