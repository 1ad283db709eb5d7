* Line segment

.subckt dll_segment in_t in_c out_t out_c c0 c1 c2 c3 c4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ vdd vss
+ a_dv1=0 a_dv2=0 a_dv3=0 a_dv4=0 a_dv5=0 a_dv6=0 a_dv7=0 a_dv8=0 a_dv9=0 a_dv10=0
+ a_dv11=0 a_dv12=0 a_dv13=0 a_dv14=0 a_dv15=0 a_dv16=0 a_dv17=0 a_dv18=0 a_dv19=0 a_dv20=0
+ a_dv21=0 a_dv22=0 a_dv23=0 a_dv24=0 a_dv25=0 a_dv26=0 a_dv27=0 a_dv28=0 a_dv29=0 a_dv30=0
+ a_dv31=0 a_dv32=0 a_dv33=0 a_dv34=0 b_dv1=0 b_dv2=0 b_dv3=0 b_dv4=0 b_dv5=0 b_dv6=0
+ b_dv7=0 b_dv8=0 b_dv9=0 b_dv10=0 b_dv11=0 b_dv12=0 b_dv13=0 b_dv14=0 b_dv15=0 b_dv16=0
+ b_dv17=0 b_dv18=0 b_dv19=0 b_dv20=0 b_dv21=0 b_dv22=0 b_dv23=0 b_dv24=0 b_dv25=0 b_dv26=0
+ b_dv27=0 b_dv28=0 b_dv29=0 b_dv30=0 b_dv31=0 b_dv32=0 b_dv33=0 b_dv34=0

* Cell A takes fine units 4i and 4i+1, cell B units 4i+2 and 4i+3
xa in_t in_c mid_t mid_c c0 c1 c2 c3 c4
+ f0 f4 f8 f12 f16 f20 f24 f28
+ f1 f5 f9 f13 f17 f21 f25 f29
+ vdd vss dll_delay_cell
+ dv1={a_dv1} dv2={a_dv2} dv3={a_dv3} dv4={a_dv4} dv5={a_dv5} dv6={a_dv6} dv7={a_dv7} dv8={a_dv8}
+ dv9={a_dv9} dv10={a_dv10} dv11={a_dv11} dv12={a_dv12} dv13={a_dv13} dv14={a_dv14} dv15={a_dv15} dv16={a_dv16}
+ dv17={a_dv17} dv18={a_dv18} dv19={a_dv19} dv20={a_dv20} dv21={a_dv21} dv22={a_dv22} dv23={a_dv23} dv24={a_dv24}
+ dv25={a_dv25} dv26={a_dv26} dv27={a_dv27} dv28={a_dv28} dv29={a_dv29} dv30={a_dv30} dv31={a_dv31} dv32={a_dv32}
+ dv33={a_dv33} dv34={a_dv34}
xb mid_t mid_c out_t out_c c0 c1 c2 c3 c4
+ f2 f6 f10 f14 f18 f22 f26 f30
+ f3 f7 f11 f15 f19 f23 f27 f31
+ vdd vss dll_delay_cell
+ dv1={b_dv1} dv2={b_dv2} dv3={b_dv3} dv4={b_dv4} dv5={b_dv5} dv6={b_dv6} dv7={b_dv7} dv8={b_dv8}
+ dv9={b_dv9} dv10={b_dv10} dv11={b_dv11} dv12={b_dv12} dv13={b_dv13} dv14={b_dv14} dv15={b_dv15} dv16={b_dv16}
+ dv17={b_dv17} dv18={b_dv18} dv19={b_dv19} dv20={b_dv20} dv21={b_dv21} dv22={b_dv22} dv23={b_dv23} dv24={b_dv24}
+ dv25={b_dv25} dv26={b_dv26} dv27={b_dv27} dv28={b_dv28} dv29={b_dv29} dv30={b_dv30} dv31={b_dv31} dv32={b_dv32}
+ dv33={b_dv33} dv34={b_dv34}

.ends dll_segment
