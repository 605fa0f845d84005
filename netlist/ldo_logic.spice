* Accumulator RTL in Icarus through d_cosim, with its input and output bridges
* Its 256-wide statements are written by scripts/gen_netlists.py: edit the
* script, then run `python3 scripts/gen_netlists.py netlist netlist`.

.subckt ldo_logic clk rst_n above below preset0 preset1 preset2 preset3 preset4 preset5 preset6
+ preset7 code0 code1 code2 code3 code4 code5 code6 code7 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9
+ on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28
+ on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47
+ on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 on64 on65 on66
+ on67 on68 on69 on70 on71 on72 on73 on74 on75 on76 on77 on78 on79 on80 on81 on82 on83 on84 on85
+ on86 on87 on88 on89 on90 on91 on92 on93 on94 on95 on96 on97 on98 on99 on100 on101 on102 on103
+ on104 on105 on106 on107 on108 on109 on110 on111 on112 on113 on114 on115 on116 on117 on118 on119
+ on120 on121 on122 on123 on124 on125 on126 on127 on128 on129 on130 on131 on132 on133 on134 on135
+ on136 on137 on138 on139 on140 on141 on142 on143 on144 on145 on146 on147 on148 on149 on150 on151
+ on152 on153 on154 on155 on156 on157 on158 on159 on160 on161 on162 on163 on164 on165 on166 on167
+ on168 on169 on170 on171 on172 on173 on174 on175 on176 on177 on178 on179 on180 on181 on182 on183
+ on184 on185 on186 on187 on188 on189 on190 on191 on192 on193 on194 on195 on196 on197 on198 on199
+ on200 on201 on202 on203 on204 on205 on206 on207 on208 on209 on210 on211 on212 on213 on214 on215
+ on216 on217 on218 on219 on220 on221 on222 on223 on224 on225 on226 on227 on228 on229 on230 on231
+ on232 on233 on234 on235 on236 on237 on238 on239 on240 on241 on242 on243 on244 on245 on246 on247
+ on248 on249 on250 on251 on252 on253 on254 on255

* Comparator outputs see a flop D pin (1.7 fF) and a little wire
cabove above 0 2f
cbelow below 0 2f

* Inputs
* The threshold tracks the bench's supply. Clock to Q is lumped into the d_cosim
* delay, so the input bridges only take a token 10 ps.
aadc [ clk rst_n above below preset7 preset6 preset5 preset4 preset3 preset2 preset1 preset0 ]
+ [ clk_d rst_n_d above_d below_d preset7_d preset6_d preset5_d preset4_d preset3_d preset2_d
+ preset1_d preset0_d ] logic_in
.model logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* Accumulator
* Input vector {clk rst_n above below preset7..preset0} and output vector
* {code7..code0 on255..on0}, both listed most significant bit first.
* The 310 ps delay plus the bridges give the dfrtn_1 clock to Q at tt (0.40 ns
* rising, 0.34 ns falling into 5 fF at the 50 % points).
acosim [ clk_d rst_n_d above_d below_d preset7_d preset6_d preset5_d preset4_d preset3_d preset2_d
+ preset1_d preset0_d ] [ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d on255_d
+ on254_d on253_d on252_d on251_d on250_d on249_d on248_d on247_d on246_d on245_d on244_d on243_d
+ on242_d on241_d on240_d on239_d on238_d on237_d on236_d on235_d on234_d on233_d on232_d on231_d
+ on230_d on229_d on228_d on227_d on226_d on225_d on224_d on223_d on222_d on221_d on220_d on219_d
+ on218_d on217_d on216_d on215_d on214_d on213_d on212_d on211_d on210_d on209_d on208_d on207_d
+ on206_d on205_d on204_d on203_d on202_d on201_d on200_d on199_d on198_d on197_d on196_d on195_d
+ on194_d on193_d on192_d on191_d on190_d on189_d on188_d on187_d on186_d on185_d on184_d on183_d
+ on182_d on181_d on180_d on179_d on178_d on177_d on176_d on175_d on174_d on173_d on172_d on171_d
+ on170_d on169_d on168_d on167_d on166_d on165_d on164_d on163_d on162_d on161_d on160_d on159_d
+ on158_d on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d on149_d on148_d on147_d
+ on146_d on145_d on144_d on143_d on142_d on141_d on140_d on139_d on138_d on137_d on136_d on135_d
+ on134_d on133_d on132_d on131_d on130_d on129_d on128_d on127_d on126_d on125_d on124_d on123_d
+ on122_d on121_d on120_d on119_d on118_d on117_d on116_d on115_d on114_d on113_d on112_d on111_d
+ on110_d on109_d on108_d on107_d on106_d on105_d on104_d on103_d on102_d on101_d on100_d on99_d
+ on98_d on97_d on96_d on95_d on94_d on93_d on92_d on91_d on90_d on89_d on88_d on87_d on86_d on85_d
+ on84_d on83_d on82_d on81_d on80_d on79_d on78_d on77_d on76_d on75_d on74_d on73_d on72_d on71_d
+ on70_d on69_d on68_d on67_d on66_d on65_d on64_d on63_d on62_d on61_d on60_d on59_d on58_d on57_d
+ on56_d on55_d on54_d on53_d on52_d on51_d on50_d on49_d on48_d on47_d on46_d on45_d on44_d on43_d
+ on42_d on41_d on40_d on39_d on38_d on37_d on36_d on35_d on34_d on33_d on32_d on31_d on30_d on29_d
+ on28_d on27_d on26_d on25_d on24_d on23_d on22_d on21_d on20_d on19_d on18_d on17_d on16_d on15_d
+ on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d on5_d on4_d on3_d on2_d on1_d on0_d ]
+ logic_model
.model logic_model d_cosim simulation="ivlng" delay=310p sim_args=["$ROOT/build/rtl/ldo_accumulator_cosim"]

* Outputs
* Full-swing ramps of a dfrtn_1 into one inverter input and its wire (about
* 5 fF): 64 ps rising and 51 ps falling from 20 to 80 %, so 100 ps and 85 ps
* end to end. The lines are split over several dac_bridges because ngspice 45
* fails while reading the deck ("realloc: can't allocate") with one instance
* of this width.
adac_code [ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ]
+ [ code7 code6 code5 code4 code3 code2 code1 code0 ] logic_out
adac_bank7 [ on255_d on254_d on253_d on252_d on251_d on250_d on249_d on248_d on247_d on246_d on245_d
+ on244_d on243_d on242_d on241_d on240_d on239_d on238_d on237_d on236_d on235_d on234_d on233_d
+ on232_d on231_d on230_d on229_d on228_d on227_d on226_d on225_d on224_d ] [ on255 on254 on253
+ on252 on251 on250 on249 on248 on247 on246 on245 on244 on243 on242 on241 on240 on239 on238 on237
+ on236 on235 on234 on233 on232 on231 on230 on229 on228 on227 on226 on225 on224 ] logic_out
adac_bank6 [ on223_d on222_d on221_d on220_d on219_d on218_d on217_d on216_d on215_d on214_d on213_d
+ on212_d on211_d on210_d on209_d on208_d on207_d on206_d on205_d on204_d on203_d on202_d on201_d
+ on200_d on199_d on198_d on197_d on196_d on195_d on194_d on193_d on192_d ] [ on223 on222 on221
+ on220 on219 on218 on217 on216 on215 on214 on213 on212 on211 on210 on209 on208 on207 on206 on205
+ on204 on203 on202 on201 on200 on199 on198 on197 on196 on195 on194 on193 on192 ] logic_out
adac_bank5 [ on191_d on190_d on189_d on188_d on187_d on186_d on185_d on184_d on183_d on182_d on181_d
+ on180_d on179_d on178_d on177_d on176_d on175_d on174_d on173_d on172_d on171_d on170_d on169_d
+ on168_d on167_d on166_d on165_d on164_d on163_d on162_d on161_d on160_d ] [ on191 on190 on189
+ on188 on187 on186 on185 on184 on183 on182 on181 on180 on179 on178 on177 on176 on175 on174 on173
+ on172 on171 on170 on169 on168 on167 on166 on165 on164 on163 on162 on161 on160 ] logic_out
adac_bank4 [ on159_d on158_d on157_d on156_d on155_d on154_d on153_d on152_d on151_d on150_d on149_d
+ on148_d on147_d on146_d on145_d on144_d on143_d on142_d on141_d on140_d on139_d on138_d on137_d
+ on136_d on135_d on134_d on133_d on132_d on131_d on130_d on129_d on128_d ] [ on159 on158 on157
+ on156 on155 on154 on153 on152 on151 on150 on149 on148 on147 on146 on145 on144 on143 on142 on141
+ on140 on139 on138 on137 on136 on135 on134 on133 on132 on131 on130 on129 on128 ] logic_out
adac_bank3 [ on127_d on126_d on125_d on124_d on123_d on122_d on121_d on120_d on119_d on118_d on117_d
+ on116_d on115_d on114_d on113_d on112_d on111_d on110_d on109_d on108_d on107_d on106_d on105_d
+ on104_d on103_d on102_d on101_d on100_d on99_d on98_d on97_d on96_d ] [ on127 on126 on125 on124
+ on123 on122 on121 on120 on119 on118 on117 on116 on115 on114 on113 on112 on111 on110 on109 on108
+ on107 on106 on105 on104 on103 on102 on101 on100 on99 on98 on97 on96 ] logic_out
adac_bank2 [ on95_d on94_d on93_d on92_d on91_d on90_d on89_d on88_d on87_d on86_d on85_d on84_d
+ on83_d on82_d on81_d on80_d on79_d on78_d on77_d on76_d on75_d on74_d on73_d on72_d on71_d on70_d
+ on69_d on68_d on67_d on66_d on65_d on64_d ] [ on95 on94 on93 on92 on91 on90 on89 on88 on87 on86
+ on85 on84 on83 on82 on81 on80 on79 on78 on77 on76 on75 on74 on73 on72 on71 on70 on69 on68 on67
+ on66 on65 on64 ] logic_out
adac_bank1 [ on63_d on62_d on61_d on60_d on59_d on58_d on57_d on56_d on55_d on54_d on53_d on52_d
+ on51_d on50_d on49_d on48_d on47_d on46_d on45_d on44_d on43_d on42_d on41_d on40_d on39_d on38_d
+ on37_d on36_d on35_d on34_d on33_d on32_d ] [ on63 on62 on61 on60 on59 on58 on57 on56 on55 on54
+ on53 on52 on51 on50 on49 on48 on47 on46 on45 on44 on43 on42 on41 on40 on39 on38 on37 on36 on35
+ on34 on33 on32 ] logic_out
adac_bank0 [ on31_d on30_d on29_d on28_d on27_d on26_d on25_d on24_d on23_d on22_d on21_d on20_d
+ on19_d on18_d on17_d on16_d on15_d on14_d on13_d on12_d on11_d on10_d on9_d on8_d on7_d on6_d
+ on5_d on4_d on3_d on2_d on1_d on0_d ] [ on31 on30 on29 on28 on27 on26 on25 on24 on23 on22 on21
+ on20 on19 on18 on17 on16 on15 on14 on13 on12 on11 on10 on9 on8 on7 on6 on5 on4 on3 on2 on1 on0 ]
+ logic_out
.model logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=85p)

.ends ldo_logic
