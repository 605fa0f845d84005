* Accumulator RTL in Icarus through d_cosim, with its input and output bridges
* Its 256-wide statements are written by scripts/gen_netlists.py: edit the
* script, then run `python3 scripts/gen_netlists.py netlist netlist`.

.subckt ldo_logic vin vss clk rst_n above below far_above far_below preset0 preset1 preset2 preset3
+ preset4 preset5 preset6 preset7 code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16
+ on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35
+ on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54
+ on55 on56 on57 on58 on59 on60 on61 on62 on63 on64 on65 on66 on67 on68 on69 on70 on71 on72 on73
+ on74 on75 on76 on77 on78 on79 on80 on81 on82 on83 on84 on85 on86 on87 on88 on89 on90 on91 on92
+ on93 on94 on95 on96 on97 on98 on99 on100 on101 on102 on103 on104 on105 on106 on107 on108 on109
+ on110 on111 on112 on113 on114 on115 on116 on117 on118 on119 on120 on121 on122 on123 on124 on125
+ on126 on127 on128 on129 on130 on131 on132 on133 on134 on135 on136 on137 on138 on139 on140 on141
+ on142 on143 on144 on145 on146 on147 on148 on149 on150 on151 on152 on153 on154 on155 on156 on157
+ on158 on159 on160 on161 on162 on163 on164 on165 on166 on167 on168 on169 on170 on171 on172 on173
+ on174 on175 on176 on177 on178 on179 on180 on181 on182 on183 on184 on185 on186 on187 on188 on189
+ on190 on191 on192 on193 on194 on195 on196 on197 on198 on199 on200 on201 on202 on203 on204 on205
+ on206 on207 on208 on209 on210 on211 on212 on213 on214 on215 on216 on217 on218 on219 on220 on221
+ on222 on223 on224 on225 on226 on227 on228 on229 on230 on231 on232 on233 on234 on235 on236 on237
+ on238 on239 on240 on241 on242 on243 on244 on245 on246 on247 on248 on249 on250 on251 on252 on253
+ on254 on255

* Comparator outputs see a flop D pin (1.7 fF) and a little wire
cabove above 0 2f
cbelow below 0 2f
cfar_above far_above 0 2f
cfar_below far_below 0 2f

* Inputs
* A flop's input stage switches near half its supply, so the reset, preset
* and comparator inputs are taken against half of VIN and their thresholds
* follow VIN through a supply step. The clock alone is read against half the
* bench's supply level. Read differentially it cost 4.5 % more Newton
* iterations in a hold run, and its edges, 2 ns long, move by at most 0.05 ns
* between the two thresholds. Clock to Q is lumped into the d_cosim delay, so
* the input bridges only take a token 10 ps.
ehalf half vss vin vss 0.5
aclock [ clk ] [ clk_d ] clock_in
.model clock_in adc_bridge (in_low={supply_level/2} in_high={supply_level/2} rise_delay=10p fall_delay=10p)
aadc [ %vd(rst_n half) %vd(above half) %vd(below half) %vd(far_above half) %vd(far_below half)
+ %vd(preset7 half) %vd(preset6 half) %vd(preset5 half) %vd(preset4 half) %vd(preset3 half)
+ %vd(preset2 half) %vd(preset1 half) %vd(preset0 half) ] [ rst_n_d above_d below_d far_above_d
+ far_below_d preset7_d preset6_d preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d ] logic_in
.model logic_in adc_bridge (in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

* Accumulator
* Input vector {clk rst_n above below far_above far_below preset7..preset0}
* and output vector {code7..code0 fine6..fine0 on255..on0}, both listed most
* significant bit first.
* The 310 ps delay plus the bridges give the dfrtn_1 clock to Q at tt (0.40 ns
* rising, 0.34 ns falling into 5 fF at the 50 % points).
acosim [ clk_d rst_n_d above_d below_d far_above_d far_below_d preset7_d preset6_d preset5_d
+ preset4_d preset3_d preset2_d preset1_d preset0_d ] [ code7_d code6_d code5_d code4_d code3_d
+ code2_d code1_d code0_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d on255_d on254_d
+ on253_d on252_d on251_d on250_d on249_d on248_d on247_d on246_d on245_d on244_d on243_d on242_d
+ on241_d on240_d on239_d on238_d on237_d on236_d on235_d on234_d on233_d on232_d on231_d on230_d
+ on229_d on228_d on227_d on226_d on225_d on224_d on223_d on222_d on221_d on220_d on219_d on218_d
+ on217_d on216_d on215_d on214_d on213_d on212_d on211_d on210_d on209_d on208_d on207_d on206_d
+ on205_d on204_d on203_d on202_d on201_d on200_d on199_d on198_d on197_d on196_d on195_d on194_d
+ on193_d on192_d on191_d on190_d on189_d on188_d on187_d on186_d on185_d on184_d on183_d on182_d
+ on181_d on180_d on179_d on178_d on177_d on176_d on175_d on174_d on173_d on172_d on171_d on170_d
+ on169_d on168_d on167_d on166_d on165_d on164_d on163_d on162_d on161_d on160_d on159_d on158_d
+ on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d on149_d on148_d on147_d on146_d
+ on145_d on144_d on143_d on142_d on141_d on140_d on139_d on138_d on137_d on136_d on135_d on134_d
+ on133_d on132_d on131_d on130_d on129_d on128_d on127_d on126_d on125_d on124_d on123_d on122_d
+ on121_d on120_d on119_d on118_d on117_d on116_d on115_d on114_d on113_d on112_d on111_d on110_d
+ on109_d on108_d on107_d on106_d on105_d on104_d on103_d on102_d on101_d on100_d on99_d on98_d
+ on97_d on96_d on95_d on94_d on93_d on92_d on91_d on90_d on89_d on88_d on87_d on86_d on85_d on84_d
+ on83_d on82_d on81_d on80_d on79_d on78_d on77_d on76_d on75_d on74_d on73_d on72_d on71_d on70_d
+ on69_d on68_d on67_d on66_d on65_d on64_d on63_d on62_d on61_d on60_d on59_d on58_d on57_d on56_d
+ on55_d on54_d on53_d on52_d on51_d on50_d on49_d on48_d on47_d on46_d on45_d on44_d on43_d on42_d
+ on41_d on40_d on39_d on38_d on37_d on36_d on35_d on34_d on33_d on32_d on31_d on30_d on29_d on28_d
+ on27_d on26_d on25_d on24_d on23_d on22_d on21_d on20_d on19_d on18_d on17_d on16_d on15_d on14_d
+ on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d on1_d on0_d ]
+ logic_model
.model logic_model d_cosim simulation="ivlng" delay=310p sim_args=["$ROOT/build/rtl/ldo_accumulator_cosim"]

* Outputs
* Stand-in for the dfrtn_1 output stage: each line is a dac_bridge of unit
* swing with the cell's edges into one inverter input and its wire (about 5 fF:
* 64 ps rising and 51 ps falling from 20 to 80 %, so 100 ps and 85 ps end to
* end), multiplied by VIN, so the levels follow VIN through a supply step. The
* stage is ideal, and the logic's switching current is not drawn from VIN. A B
* source per line in place of the XSPICE multiplier cost about 5 % more CPU
* time in a hold run. The lines are split over several dac_bridges because
* ngspice 45 fails while reading the deck ("realloc: can't allocate") with one
* instance of this width.
adac_code [ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ] [ code7_unit
+ code6_unit code5_unit code4_unit code3_unit code2_unit code1_unit code0_unit ] logic_out
adac_fine [ fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d ] [ fine6_unit fine5_unit
+ fine4_unit fine3_unit fine2_unit fine1_unit fine0_unit ] logic_out
adac_bank7 [ on255_d on254_d on253_d on252_d on251_d on250_d on249_d on248_d on247_d on246_d on245_d
+ on244_d on243_d on242_d on241_d on240_d on239_d on238_d on237_d on236_d on235_d on234_d on233_d
+ on232_d on231_d on230_d on229_d on228_d on227_d on226_d on225_d on224_d ] [ on255_unit on254_unit
+ on253_unit on252_unit on251_unit on250_unit on249_unit on248_unit on247_unit on246_unit on245_unit
+ on244_unit on243_unit on242_unit on241_unit on240_unit on239_unit on238_unit on237_unit on236_unit
+ on235_unit on234_unit on233_unit on232_unit on231_unit on230_unit on229_unit on228_unit on227_unit
+ on226_unit on225_unit on224_unit ] logic_out
adac_bank6 [ on223_d on222_d on221_d on220_d on219_d on218_d on217_d on216_d on215_d on214_d on213_d
+ on212_d on211_d on210_d on209_d on208_d on207_d on206_d on205_d on204_d on203_d on202_d on201_d
+ on200_d on199_d on198_d on197_d on196_d on195_d on194_d on193_d on192_d ] [ on223_unit on222_unit
+ on221_unit on220_unit on219_unit on218_unit on217_unit on216_unit on215_unit on214_unit on213_unit
+ on212_unit on211_unit on210_unit on209_unit on208_unit on207_unit on206_unit on205_unit on204_unit
+ on203_unit on202_unit on201_unit on200_unit on199_unit on198_unit on197_unit on196_unit on195_unit
+ on194_unit on193_unit on192_unit ] logic_out
adac_bank5 [ on191_d on190_d on189_d on188_d on187_d on186_d on185_d on184_d on183_d on182_d on181_d
+ on180_d on179_d on178_d on177_d on176_d on175_d on174_d on173_d on172_d on171_d on170_d on169_d
+ on168_d on167_d on166_d on165_d on164_d on163_d on162_d on161_d on160_d ] [ on191_unit on190_unit
+ on189_unit on188_unit on187_unit on186_unit on185_unit on184_unit on183_unit on182_unit on181_unit
+ on180_unit on179_unit on178_unit on177_unit on176_unit on175_unit on174_unit on173_unit on172_unit
+ on171_unit on170_unit on169_unit on168_unit on167_unit on166_unit on165_unit on164_unit on163_unit
+ on162_unit on161_unit on160_unit ] logic_out
adac_bank4 [ on159_d on158_d on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d on149_d
+ on148_d on147_d on146_d on145_d on144_d on143_d on142_d on141_d on140_d on139_d on138_d on137_d
+ on136_d on135_d on134_d on133_d on132_d on131_d on130_d on129_d on128_d ] [ on159_unit on158_unit
+ on157_unit on156_unit on155_unit on154_unit on153_unit on152_unit on151_unit on150_unit on149_unit
+ on148_unit on147_unit on146_unit on145_unit on144_unit on143_unit on142_unit on141_unit on140_unit
+ on139_unit on138_unit on137_unit on136_unit on135_unit on134_unit on133_unit on132_unit on131_unit
+ on130_unit on129_unit on128_unit ] logic_out
adac_bank3 [ on127_d on126_d on125_d on124_d on123_d on122_d on121_d on120_d on119_d on118_d on117_d
+ on116_d on115_d on114_d on113_d on112_d on111_d on110_d on109_d on108_d on107_d on106_d on105_d
+ on104_d on103_d on102_d on101_d on100_d on99_d on98_d on97_d on96_d ] [ on127_unit on126_unit
+ on125_unit on124_unit on123_unit on122_unit on121_unit on120_unit on119_unit on118_unit on117_unit
+ on116_unit on115_unit on114_unit on113_unit on112_unit on111_unit on110_unit on109_unit on108_unit
+ on107_unit on106_unit on105_unit on104_unit on103_unit on102_unit on101_unit on100_unit on99_unit
+ on98_unit on97_unit on96_unit ] logic_out
adac_bank2 [ on95_d on94_d on93_d on92_d on91_d on90_d on89_d on88_d on87_d on86_d on85_d on84_d
+ on83_d on82_d on81_d on80_d on79_d on78_d on77_d on76_d on75_d on74_d on73_d on72_d on71_d on70_d
+ on69_d on68_d on67_d on66_d on65_d on64_d ] [ on95_unit on94_unit on93_unit on92_unit on91_unit
+ on90_unit on89_unit on88_unit on87_unit on86_unit on85_unit on84_unit on83_unit on82_unit
+ on81_unit on80_unit on79_unit on78_unit on77_unit on76_unit on75_unit on74_unit on73_unit
+ on72_unit on71_unit on70_unit on69_unit on68_unit on67_unit on66_unit on65_unit on64_unit ]
+ logic_out
adac_bank1 [ on63_d on62_d on61_d on60_d on59_d on58_d on57_d on56_d on55_d on54_d on53_d on52_d
+ on51_d on50_d on49_d on48_d on47_d on46_d on45_d on44_d on43_d on42_d on41_d on40_d on39_d on38_d
+ on37_d on36_d on35_d on34_d on33_d on32_d ] [ on63_unit on62_unit on61_unit on60_unit on59_unit
+ on58_unit on57_unit on56_unit on55_unit on54_unit on53_unit on52_unit on51_unit on50_unit
+ on49_unit on48_unit on47_unit on46_unit on45_unit on44_unit on43_unit on42_unit on41_unit
+ on40_unit on39_unit on38_unit on37_unit on36_unit on35_unit on34_unit on33_unit on32_unit ]
+ logic_out
adac_bank0 [ on31_d on30_d on29_d on28_d on27_d on26_d on25_d on24_d on23_d on22_d on21_d on20_d
+ on19_d on18_d on17_d on16_d on15_d on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d
+ on5_d on4_d on3_d on2_d on1_d on0_d ] [ on31_unit on30_unit on29_unit on28_unit on27_unit
+ on26_unit on25_unit on24_unit on23_unit on22_unit on21_unit on20_unit on19_unit on18_unit
+ on17_unit on16_unit on15_unit on14_unit on13_unit on12_unit on11_unit on10_unit on9_unit on8_unit
+ on7_unit on6_unit on5_unit on4_unit on3_unit on2_unit on1_unit on0_unit ] logic_out
.model logic_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=85p)
.model line_level mult (in_offset=[0 0] in_gain=[1 1] out_gain=1 out_offset=0)

acode0 [ code0_unit %vd(vin vss) ] %vd(code0 vss) line_level
acode1 [ code1_unit %vd(vin vss) ] %vd(code1 vss) line_level
acode2 [ code2_unit %vd(vin vss) ] %vd(code2 vss) line_level
acode3 [ code3_unit %vd(vin vss) ] %vd(code3 vss) line_level
acode4 [ code4_unit %vd(vin vss) ] %vd(code4 vss) line_level
acode5 [ code5_unit %vd(vin vss) ] %vd(code5 vss) line_level
acode6 [ code6_unit %vd(vin vss) ] %vd(code6 vss) line_level
acode7 [ code7_unit %vd(vin vss) ] %vd(code7 vss) line_level
afine0 [ fine0_unit %vd(vin vss) ] %vd(fine0 vss) line_level
afine1 [ fine1_unit %vd(vin vss) ] %vd(fine1 vss) line_level
afine2 [ fine2_unit %vd(vin vss) ] %vd(fine2 vss) line_level
afine3 [ fine3_unit %vd(vin vss) ] %vd(fine3 vss) line_level
afine4 [ fine4_unit %vd(vin vss) ] %vd(fine4 vss) line_level
afine5 [ fine5_unit %vd(vin vss) ] %vd(fine5 vss) line_level
afine6 [ fine6_unit %vd(vin vss) ] %vd(fine6 vss) line_level
aon0 [ on0_unit %vd(vin vss) ] %vd(on0 vss) line_level
aon1 [ on1_unit %vd(vin vss) ] %vd(on1 vss) line_level
aon2 [ on2_unit %vd(vin vss) ] %vd(on2 vss) line_level
aon3 [ on3_unit %vd(vin vss) ] %vd(on3 vss) line_level
aon4 [ on4_unit %vd(vin vss) ] %vd(on4 vss) line_level
aon5 [ on5_unit %vd(vin vss) ] %vd(on5 vss) line_level
aon6 [ on6_unit %vd(vin vss) ] %vd(on6 vss) line_level
aon7 [ on7_unit %vd(vin vss) ] %vd(on7 vss) line_level
aon8 [ on8_unit %vd(vin vss) ] %vd(on8 vss) line_level
aon9 [ on9_unit %vd(vin vss) ] %vd(on9 vss) line_level
aon10 [ on10_unit %vd(vin vss) ] %vd(on10 vss) line_level
aon11 [ on11_unit %vd(vin vss) ] %vd(on11 vss) line_level
aon12 [ on12_unit %vd(vin vss) ] %vd(on12 vss) line_level
aon13 [ on13_unit %vd(vin vss) ] %vd(on13 vss) line_level
aon14 [ on14_unit %vd(vin vss) ] %vd(on14 vss) line_level
aon15 [ on15_unit %vd(vin vss) ] %vd(on15 vss) line_level
aon16 [ on16_unit %vd(vin vss) ] %vd(on16 vss) line_level
aon17 [ on17_unit %vd(vin vss) ] %vd(on17 vss) line_level
aon18 [ on18_unit %vd(vin vss) ] %vd(on18 vss) line_level
aon19 [ on19_unit %vd(vin vss) ] %vd(on19 vss) line_level
aon20 [ on20_unit %vd(vin vss) ] %vd(on20 vss) line_level
aon21 [ on21_unit %vd(vin vss) ] %vd(on21 vss) line_level
aon22 [ on22_unit %vd(vin vss) ] %vd(on22 vss) line_level
aon23 [ on23_unit %vd(vin vss) ] %vd(on23 vss) line_level
aon24 [ on24_unit %vd(vin vss) ] %vd(on24 vss) line_level
aon25 [ on25_unit %vd(vin vss) ] %vd(on25 vss) line_level
aon26 [ on26_unit %vd(vin vss) ] %vd(on26 vss) line_level
aon27 [ on27_unit %vd(vin vss) ] %vd(on27 vss) line_level
aon28 [ on28_unit %vd(vin vss) ] %vd(on28 vss) line_level
aon29 [ on29_unit %vd(vin vss) ] %vd(on29 vss) line_level
aon30 [ on30_unit %vd(vin vss) ] %vd(on30 vss) line_level
aon31 [ on31_unit %vd(vin vss) ] %vd(on31 vss) line_level
aon32 [ on32_unit %vd(vin vss) ] %vd(on32 vss) line_level
aon33 [ on33_unit %vd(vin vss) ] %vd(on33 vss) line_level
aon34 [ on34_unit %vd(vin vss) ] %vd(on34 vss) line_level
aon35 [ on35_unit %vd(vin vss) ] %vd(on35 vss) line_level
aon36 [ on36_unit %vd(vin vss) ] %vd(on36 vss) line_level
aon37 [ on37_unit %vd(vin vss) ] %vd(on37 vss) line_level
aon38 [ on38_unit %vd(vin vss) ] %vd(on38 vss) line_level
aon39 [ on39_unit %vd(vin vss) ] %vd(on39 vss) line_level
aon40 [ on40_unit %vd(vin vss) ] %vd(on40 vss) line_level
aon41 [ on41_unit %vd(vin vss) ] %vd(on41 vss) line_level
aon42 [ on42_unit %vd(vin vss) ] %vd(on42 vss) line_level
aon43 [ on43_unit %vd(vin vss) ] %vd(on43 vss) line_level
aon44 [ on44_unit %vd(vin vss) ] %vd(on44 vss) line_level
aon45 [ on45_unit %vd(vin vss) ] %vd(on45 vss) line_level
aon46 [ on46_unit %vd(vin vss) ] %vd(on46 vss) line_level
aon47 [ on47_unit %vd(vin vss) ] %vd(on47 vss) line_level
aon48 [ on48_unit %vd(vin vss) ] %vd(on48 vss) line_level
aon49 [ on49_unit %vd(vin vss) ] %vd(on49 vss) line_level
aon50 [ on50_unit %vd(vin vss) ] %vd(on50 vss) line_level
aon51 [ on51_unit %vd(vin vss) ] %vd(on51 vss) line_level
aon52 [ on52_unit %vd(vin vss) ] %vd(on52 vss) line_level
aon53 [ on53_unit %vd(vin vss) ] %vd(on53 vss) line_level
aon54 [ on54_unit %vd(vin vss) ] %vd(on54 vss) line_level
aon55 [ on55_unit %vd(vin vss) ] %vd(on55 vss) line_level
aon56 [ on56_unit %vd(vin vss) ] %vd(on56 vss) line_level
aon57 [ on57_unit %vd(vin vss) ] %vd(on57 vss) line_level
aon58 [ on58_unit %vd(vin vss) ] %vd(on58 vss) line_level
aon59 [ on59_unit %vd(vin vss) ] %vd(on59 vss) line_level
aon60 [ on60_unit %vd(vin vss) ] %vd(on60 vss) line_level
aon61 [ on61_unit %vd(vin vss) ] %vd(on61 vss) line_level
aon62 [ on62_unit %vd(vin vss) ] %vd(on62 vss) line_level
aon63 [ on63_unit %vd(vin vss) ] %vd(on63 vss) line_level
aon64 [ on64_unit %vd(vin vss) ] %vd(on64 vss) line_level
aon65 [ on65_unit %vd(vin vss) ] %vd(on65 vss) line_level
aon66 [ on66_unit %vd(vin vss) ] %vd(on66 vss) line_level
aon67 [ on67_unit %vd(vin vss) ] %vd(on67 vss) line_level
aon68 [ on68_unit %vd(vin vss) ] %vd(on68 vss) line_level
aon69 [ on69_unit %vd(vin vss) ] %vd(on69 vss) line_level
aon70 [ on70_unit %vd(vin vss) ] %vd(on70 vss) line_level
aon71 [ on71_unit %vd(vin vss) ] %vd(on71 vss) line_level
aon72 [ on72_unit %vd(vin vss) ] %vd(on72 vss) line_level
aon73 [ on73_unit %vd(vin vss) ] %vd(on73 vss) line_level
aon74 [ on74_unit %vd(vin vss) ] %vd(on74 vss) line_level
aon75 [ on75_unit %vd(vin vss) ] %vd(on75 vss) line_level
aon76 [ on76_unit %vd(vin vss) ] %vd(on76 vss) line_level
aon77 [ on77_unit %vd(vin vss) ] %vd(on77 vss) line_level
aon78 [ on78_unit %vd(vin vss) ] %vd(on78 vss) line_level
aon79 [ on79_unit %vd(vin vss) ] %vd(on79 vss) line_level
aon80 [ on80_unit %vd(vin vss) ] %vd(on80 vss) line_level
aon81 [ on81_unit %vd(vin vss) ] %vd(on81 vss) line_level
aon82 [ on82_unit %vd(vin vss) ] %vd(on82 vss) line_level
aon83 [ on83_unit %vd(vin vss) ] %vd(on83 vss) line_level
aon84 [ on84_unit %vd(vin vss) ] %vd(on84 vss) line_level
aon85 [ on85_unit %vd(vin vss) ] %vd(on85 vss) line_level
aon86 [ on86_unit %vd(vin vss) ] %vd(on86 vss) line_level
aon87 [ on87_unit %vd(vin vss) ] %vd(on87 vss) line_level
aon88 [ on88_unit %vd(vin vss) ] %vd(on88 vss) line_level
aon89 [ on89_unit %vd(vin vss) ] %vd(on89 vss) line_level
aon90 [ on90_unit %vd(vin vss) ] %vd(on90 vss) line_level
aon91 [ on91_unit %vd(vin vss) ] %vd(on91 vss) line_level
aon92 [ on92_unit %vd(vin vss) ] %vd(on92 vss) line_level
aon93 [ on93_unit %vd(vin vss) ] %vd(on93 vss) line_level
aon94 [ on94_unit %vd(vin vss) ] %vd(on94 vss) line_level
aon95 [ on95_unit %vd(vin vss) ] %vd(on95 vss) line_level
aon96 [ on96_unit %vd(vin vss) ] %vd(on96 vss) line_level
aon97 [ on97_unit %vd(vin vss) ] %vd(on97 vss) line_level
aon98 [ on98_unit %vd(vin vss) ] %vd(on98 vss) line_level
aon99 [ on99_unit %vd(vin vss) ] %vd(on99 vss) line_level
aon100 [ on100_unit %vd(vin vss) ] %vd(on100 vss) line_level
aon101 [ on101_unit %vd(vin vss) ] %vd(on101 vss) line_level
aon102 [ on102_unit %vd(vin vss) ] %vd(on102 vss) line_level
aon103 [ on103_unit %vd(vin vss) ] %vd(on103 vss) line_level
aon104 [ on104_unit %vd(vin vss) ] %vd(on104 vss) line_level
aon105 [ on105_unit %vd(vin vss) ] %vd(on105 vss) line_level
aon106 [ on106_unit %vd(vin vss) ] %vd(on106 vss) line_level
aon107 [ on107_unit %vd(vin vss) ] %vd(on107 vss) line_level
aon108 [ on108_unit %vd(vin vss) ] %vd(on108 vss) line_level
aon109 [ on109_unit %vd(vin vss) ] %vd(on109 vss) line_level
aon110 [ on110_unit %vd(vin vss) ] %vd(on110 vss) line_level
aon111 [ on111_unit %vd(vin vss) ] %vd(on111 vss) line_level
aon112 [ on112_unit %vd(vin vss) ] %vd(on112 vss) line_level
aon113 [ on113_unit %vd(vin vss) ] %vd(on113 vss) line_level
aon114 [ on114_unit %vd(vin vss) ] %vd(on114 vss) line_level
aon115 [ on115_unit %vd(vin vss) ] %vd(on115 vss) line_level
aon116 [ on116_unit %vd(vin vss) ] %vd(on116 vss) line_level
aon117 [ on117_unit %vd(vin vss) ] %vd(on117 vss) line_level
aon118 [ on118_unit %vd(vin vss) ] %vd(on118 vss) line_level
aon119 [ on119_unit %vd(vin vss) ] %vd(on119 vss) line_level
aon120 [ on120_unit %vd(vin vss) ] %vd(on120 vss) line_level
aon121 [ on121_unit %vd(vin vss) ] %vd(on121 vss) line_level
aon122 [ on122_unit %vd(vin vss) ] %vd(on122 vss) line_level
aon123 [ on123_unit %vd(vin vss) ] %vd(on123 vss) line_level
aon124 [ on124_unit %vd(vin vss) ] %vd(on124 vss) line_level
aon125 [ on125_unit %vd(vin vss) ] %vd(on125 vss) line_level
aon126 [ on126_unit %vd(vin vss) ] %vd(on126 vss) line_level
aon127 [ on127_unit %vd(vin vss) ] %vd(on127 vss) line_level
aon128 [ on128_unit %vd(vin vss) ] %vd(on128 vss) line_level
aon129 [ on129_unit %vd(vin vss) ] %vd(on129 vss) line_level
aon130 [ on130_unit %vd(vin vss) ] %vd(on130 vss) line_level
aon131 [ on131_unit %vd(vin vss) ] %vd(on131 vss) line_level
aon132 [ on132_unit %vd(vin vss) ] %vd(on132 vss) line_level
aon133 [ on133_unit %vd(vin vss) ] %vd(on133 vss) line_level
aon134 [ on134_unit %vd(vin vss) ] %vd(on134 vss) line_level
aon135 [ on135_unit %vd(vin vss) ] %vd(on135 vss) line_level
aon136 [ on136_unit %vd(vin vss) ] %vd(on136 vss) line_level
aon137 [ on137_unit %vd(vin vss) ] %vd(on137 vss) line_level
aon138 [ on138_unit %vd(vin vss) ] %vd(on138 vss) line_level
aon139 [ on139_unit %vd(vin vss) ] %vd(on139 vss) line_level
aon140 [ on140_unit %vd(vin vss) ] %vd(on140 vss) line_level
aon141 [ on141_unit %vd(vin vss) ] %vd(on141 vss) line_level
aon142 [ on142_unit %vd(vin vss) ] %vd(on142 vss) line_level
aon143 [ on143_unit %vd(vin vss) ] %vd(on143 vss) line_level
aon144 [ on144_unit %vd(vin vss) ] %vd(on144 vss) line_level
aon145 [ on145_unit %vd(vin vss) ] %vd(on145 vss) line_level
aon146 [ on146_unit %vd(vin vss) ] %vd(on146 vss) line_level
aon147 [ on147_unit %vd(vin vss) ] %vd(on147 vss) line_level
aon148 [ on148_unit %vd(vin vss) ] %vd(on148 vss) line_level
aon149 [ on149_unit %vd(vin vss) ] %vd(on149 vss) line_level
aon150 [ on150_unit %vd(vin vss) ] %vd(on150 vss) line_level
aon151 [ on151_unit %vd(vin vss) ] %vd(on151 vss) line_level
aon152 [ on152_unit %vd(vin vss) ] %vd(on152 vss) line_level
aon153 [ on153_unit %vd(vin vss) ] %vd(on153 vss) line_level
aon154 [ on154_unit %vd(vin vss) ] %vd(on154 vss) line_level
aon155 [ on155_unit %vd(vin vss) ] %vd(on155 vss) line_level
aon156 [ on156_unit %vd(vin vss) ] %vd(on156 vss) line_level
aon157 [ on157_unit %vd(vin vss) ] %vd(on157 vss) line_level
aon158 [ on158_unit %vd(vin vss) ] %vd(on158 vss) line_level
aon159 [ on159_unit %vd(vin vss) ] %vd(on159 vss) line_level
aon160 [ on160_unit %vd(vin vss) ] %vd(on160 vss) line_level
aon161 [ on161_unit %vd(vin vss) ] %vd(on161 vss) line_level
aon162 [ on162_unit %vd(vin vss) ] %vd(on162 vss) line_level
aon163 [ on163_unit %vd(vin vss) ] %vd(on163 vss) line_level
aon164 [ on164_unit %vd(vin vss) ] %vd(on164 vss) line_level
aon165 [ on165_unit %vd(vin vss) ] %vd(on165 vss) line_level
aon166 [ on166_unit %vd(vin vss) ] %vd(on166 vss) line_level
aon167 [ on167_unit %vd(vin vss) ] %vd(on167 vss) line_level
aon168 [ on168_unit %vd(vin vss) ] %vd(on168 vss) line_level
aon169 [ on169_unit %vd(vin vss) ] %vd(on169 vss) line_level
aon170 [ on170_unit %vd(vin vss) ] %vd(on170 vss) line_level
aon171 [ on171_unit %vd(vin vss) ] %vd(on171 vss) line_level
aon172 [ on172_unit %vd(vin vss) ] %vd(on172 vss) line_level
aon173 [ on173_unit %vd(vin vss) ] %vd(on173 vss) line_level
aon174 [ on174_unit %vd(vin vss) ] %vd(on174 vss) line_level
aon175 [ on175_unit %vd(vin vss) ] %vd(on175 vss) line_level
aon176 [ on176_unit %vd(vin vss) ] %vd(on176 vss) line_level
aon177 [ on177_unit %vd(vin vss) ] %vd(on177 vss) line_level
aon178 [ on178_unit %vd(vin vss) ] %vd(on178 vss) line_level
aon179 [ on179_unit %vd(vin vss) ] %vd(on179 vss) line_level
aon180 [ on180_unit %vd(vin vss) ] %vd(on180 vss) line_level
aon181 [ on181_unit %vd(vin vss) ] %vd(on181 vss) line_level
aon182 [ on182_unit %vd(vin vss) ] %vd(on182 vss) line_level
aon183 [ on183_unit %vd(vin vss) ] %vd(on183 vss) line_level
aon184 [ on184_unit %vd(vin vss) ] %vd(on184 vss) line_level
aon185 [ on185_unit %vd(vin vss) ] %vd(on185 vss) line_level
aon186 [ on186_unit %vd(vin vss) ] %vd(on186 vss) line_level
aon187 [ on187_unit %vd(vin vss) ] %vd(on187 vss) line_level
aon188 [ on188_unit %vd(vin vss) ] %vd(on188 vss) line_level
aon189 [ on189_unit %vd(vin vss) ] %vd(on189 vss) line_level
aon190 [ on190_unit %vd(vin vss) ] %vd(on190 vss) line_level
aon191 [ on191_unit %vd(vin vss) ] %vd(on191 vss) line_level
aon192 [ on192_unit %vd(vin vss) ] %vd(on192 vss) line_level
aon193 [ on193_unit %vd(vin vss) ] %vd(on193 vss) line_level
aon194 [ on194_unit %vd(vin vss) ] %vd(on194 vss) line_level
aon195 [ on195_unit %vd(vin vss) ] %vd(on195 vss) line_level
aon196 [ on196_unit %vd(vin vss) ] %vd(on196 vss) line_level
aon197 [ on197_unit %vd(vin vss) ] %vd(on197 vss) line_level
aon198 [ on198_unit %vd(vin vss) ] %vd(on198 vss) line_level
aon199 [ on199_unit %vd(vin vss) ] %vd(on199 vss) line_level
aon200 [ on200_unit %vd(vin vss) ] %vd(on200 vss) line_level
aon201 [ on201_unit %vd(vin vss) ] %vd(on201 vss) line_level
aon202 [ on202_unit %vd(vin vss) ] %vd(on202 vss) line_level
aon203 [ on203_unit %vd(vin vss) ] %vd(on203 vss) line_level
aon204 [ on204_unit %vd(vin vss) ] %vd(on204 vss) line_level
aon205 [ on205_unit %vd(vin vss) ] %vd(on205 vss) line_level
aon206 [ on206_unit %vd(vin vss) ] %vd(on206 vss) line_level
aon207 [ on207_unit %vd(vin vss) ] %vd(on207 vss) line_level
aon208 [ on208_unit %vd(vin vss) ] %vd(on208 vss) line_level
aon209 [ on209_unit %vd(vin vss) ] %vd(on209 vss) line_level
aon210 [ on210_unit %vd(vin vss) ] %vd(on210 vss) line_level
aon211 [ on211_unit %vd(vin vss) ] %vd(on211 vss) line_level
aon212 [ on212_unit %vd(vin vss) ] %vd(on212 vss) line_level
aon213 [ on213_unit %vd(vin vss) ] %vd(on213 vss) line_level
aon214 [ on214_unit %vd(vin vss) ] %vd(on214 vss) line_level
aon215 [ on215_unit %vd(vin vss) ] %vd(on215 vss) line_level
aon216 [ on216_unit %vd(vin vss) ] %vd(on216 vss) line_level
aon217 [ on217_unit %vd(vin vss) ] %vd(on217 vss) line_level
aon218 [ on218_unit %vd(vin vss) ] %vd(on218 vss) line_level
aon219 [ on219_unit %vd(vin vss) ] %vd(on219 vss) line_level
aon220 [ on220_unit %vd(vin vss) ] %vd(on220 vss) line_level
aon221 [ on221_unit %vd(vin vss) ] %vd(on221 vss) line_level
aon222 [ on222_unit %vd(vin vss) ] %vd(on222 vss) line_level
aon223 [ on223_unit %vd(vin vss) ] %vd(on223 vss) line_level
aon224 [ on224_unit %vd(vin vss) ] %vd(on224 vss) line_level
aon225 [ on225_unit %vd(vin vss) ] %vd(on225 vss) line_level
aon226 [ on226_unit %vd(vin vss) ] %vd(on226 vss) line_level
aon227 [ on227_unit %vd(vin vss) ] %vd(on227 vss) line_level
aon228 [ on228_unit %vd(vin vss) ] %vd(on228 vss) line_level
aon229 [ on229_unit %vd(vin vss) ] %vd(on229 vss) line_level
aon230 [ on230_unit %vd(vin vss) ] %vd(on230 vss) line_level
aon231 [ on231_unit %vd(vin vss) ] %vd(on231 vss) line_level
aon232 [ on232_unit %vd(vin vss) ] %vd(on232 vss) line_level
aon233 [ on233_unit %vd(vin vss) ] %vd(on233 vss) line_level
aon234 [ on234_unit %vd(vin vss) ] %vd(on234 vss) line_level
aon235 [ on235_unit %vd(vin vss) ] %vd(on235 vss) line_level
aon236 [ on236_unit %vd(vin vss) ] %vd(on236 vss) line_level
aon237 [ on237_unit %vd(vin vss) ] %vd(on237 vss) line_level
aon238 [ on238_unit %vd(vin vss) ] %vd(on238 vss) line_level
aon239 [ on239_unit %vd(vin vss) ] %vd(on239 vss) line_level
aon240 [ on240_unit %vd(vin vss) ] %vd(on240 vss) line_level
aon241 [ on241_unit %vd(vin vss) ] %vd(on241 vss) line_level
aon242 [ on242_unit %vd(vin vss) ] %vd(on242 vss) line_level
aon243 [ on243_unit %vd(vin vss) ] %vd(on243 vss) line_level
aon244 [ on244_unit %vd(vin vss) ] %vd(on244 vss) line_level
aon245 [ on245_unit %vd(vin vss) ] %vd(on245 vss) line_level
aon246 [ on246_unit %vd(vin vss) ] %vd(on246 vss) line_level
aon247 [ on247_unit %vd(vin vss) ] %vd(on247 vss) line_level
aon248 [ on248_unit %vd(vin vss) ] %vd(on248 vss) line_level
aon249 [ on249_unit %vd(vin vss) ] %vd(on249 vss) line_level
aon250 [ on250_unit %vd(vin vss) ] %vd(on250 vss) line_level
aon251 [ on251_unit %vd(vin vss) ] %vd(on251 vss) line_level
aon252 [ on252_unit %vd(vin vss) ] %vd(on252 vss) line_level
aon253 [ on253_unit %vd(vin vss) ] %vd(on253 vss) line_level
aon254 [ on254_unit %vd(vin vss) ] %vd(on254 vss) line_level
aon255 [ on255_unit %vd(vin vss) ] %vd(on255 vss) line_level

.ends ldo_logic
