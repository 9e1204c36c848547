* Stand-in for tcam_array and sg13g2_inv_1 in the tests of benches/array_search.sp: ideal
* sources on the nodes that the deck reads, set by the parameters vddp_level, ml3_level, t_eval
* (EVAL's 50 ps rise starts) and t_so (SO's 50 ps rise starts), all given by the test. VDDP and
* the match lines sit behind 1 ohm, because ngspice's uic start fails on an .ic at a source's node.

.subckt tcam_array KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10 KEY11 KEY12 KEY13 KEY14 KEY15 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15 CIN0 CIN1 CIN2 CIN3 CIN4 CIN5 CIN6 CIN7 CIN8 CIN9 CIN10 CIN11 CIN12 CIN13 CIN14 CIN15 SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEARCH WRITE STBY_P STBY_A MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6 MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 VDD VSS
vvddp vddp_set VSS {vddp_level}
rvddp vddp_set vddp 1
vml0 ml0_set VSS {vdd}
rml0 ml0_set ml0 1
vml1 ml1_set VSS {vdd}
rml1 ml1_set ml1 1
vml2 ml2_set VSS {vdd}
rml2 ml2_set ml2 1
vml3 ml3_set VSS {ml3_level}
rml3 ml3_set ml3 1
vml4 ml4_set VSS {vdd}
rml4 ml4_set ml4 1
vml5 ml5_set VSS {vdd}
rml5 ml5_set ml5 1
vml6 ml6_set VSS {vdd}
rml6 ml6_set ml6 1
vml7 ml7_set VSS {vdd}
rml7 ml7_set ml7 1
vml8 ml8_set VSS {vdd}
rml8 ml8_set ml8 1
vml9 ml9_set VSS {vdd}
rml9 ml9_set ml9 1
vml10 ml10_set VSS {vdd}
rml10 ml10_set ml10 1
vml11 ml11_set VSS {vdd}
rml11 ml11_set ml11 1
vml12 ml12_set VSS {vdd}
rml12 ml12_set ml12 1
vml13 ml13_set VSS {vdd}
rml13 ml13_set ml13 1
vml14 ml14_set VSS {vdd}
rml14 ml14_set ml14 1
vml15 ml15_set VSS {vdd}
rml15 ml15_set ml15 1
veval eval VSS pwl(0 0 {t_eval} 0 {t_eval+50p} {vdd})
vso so15 VSS pwl(0 0 {t_so} 0 {t_so+50p} {vdd})
rmatch0 MATCH0 VSS 1k
rmatch1 MATCH1 VSS 1k
rmatch2 MATCH2 VSS 1k
rmatch3 MATCH3 VSS 1k
rmatch4 MATCH4 VSS 1k
rmatch5 MATCH5 VSS 1k
rmatch6 MATCH6 VSS 1k
rmatch7 MATCH7 VSS 1k
rmatch8 MATCH8 VSS 1k
rmatch9 MATCH9 VSS 1k
rmatch10 MATCH10 VSS 1k
rmatch11 MATCH11 VSS 1k
rmatch12 MATCH12 VSS 1k
rmatch13 MATCH13 VSS 1k
rmatch14 MATCH14 VSS 1k
rmatch15 MATCH15 VSS 1k
.ends

.subckt sg13g2_inv_1 Y A VDD VSS
rload A VSS 1meg
ry Y VSS 1meg
.ends
