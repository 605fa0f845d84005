* Accumulator RTL in Icarus through d_cosim, with its input and output bridges
* Its 256-wide statements are written by scripts/gen_netlists.py: edit the
* script, then run `python3 scripts/gen_netlists.py netlist netlist`.

.subckt ldo_logic vin vss clk rst_n above below preset0 preset1 preset2 preset3 preset4 preset5
+ preset6 preset7 code0 code1 code2 code3 code4 code5 code6 code7 on0 on1 on2 on3 on4 on5 on6 on7
+ on8 on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27
+ on28 on29 on30 on31 on32 on33 on34 on35 on36 on37 on38 on39 on40 on41 on42 on43 on44 on45 on46
+ on47 on48 on49 on50 on51 on52 on53 on54 on55 on56 on57 on58 on59 on60 on61 on62 on63 on64 on65
+ on66 on67 on68 on69 on70 on71 on72 on73 on74 on75 on76 on77 on78 on79 on80 on81 on82 on83 on84
+ on85 on86 on87 on88 on89 on90 on91 on92 on93 on94 on95 on96 on97 on98 on99 on100 on101 on102 on103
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
* A flop's input stage switches near half its supply, so each input is taken
* against half of VIN and the thresholds follow VIN through a supply step.
* Clock to Q is lumped into the d_cosim delay, so the input bridges only take a
* token 10 ps.
ehalf half vss vin vss 0.5
aadc [ %vd(clk half) %vd(rst_n half) %vd(above half) %vd(below half) %vd(preset7 half)
+ %vd(preset6 half) %vd(preset5 half) %vd(preset4 half) %vd(preset3 half) %vd(preset2 half)
+ %vd(preset1 half) %vd(preset0 half) ] [ clk_d rst_n_d above_d below_d preset7_d preset6_d
+ preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d ] logic_in
.model logic_in adc_bridge (in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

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
* Stand-in for the dfrtn_1 output stage: each line is a dac_bridge of unit swing
* with the cell's edges into one inverter input and its wire (about 5 fF: 64 ps
* rising and 51 ps falling from 20 to 80 %, so 100 ps and 85 ps end to end),
* scaled to VIN by a B source, so the levels follow VIN through a supply step.
* The B sources are ideal, and the logic's switching current is not drawn from
* VIN. The lines are split over several dac_bridges because ngspice 45 fails
* while reading the deck ("realloc: can't allocate") with one instance of this
* width.
adac_code [ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d ] [ code7_unit
+ code6_unit code5_unit code4_unit code3_unit code2_unit code1_unit code0_unit ] logic_out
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

bcode0 code0 vss v=v(code0_unit)*v(vin,vss)
bcode1 code1 vss v=v(code1_unit)*v(vin,vss)
bcode2 code2 vss v=v(code2_unit)*v(vin,vss)
bcode3 code3 vss v=v(code3_unit)*v(vin,vss)
bcode4 code4 vss v=v(code4_unit)*v(vin,vss)
bcode5 code5 vss v=v(code5_unit)*v(vin,vss)
bcode6 code6 vss v=v(code6_unit)*v(vin,vss)
bcode7 code7 vss v=v(code7_unit)*v(vin,vss)
bon0 on0 vss v=v(on0_unit)*v(vin,vss)
bon1 on1 vss v=v(on1_unit)*v(vin,vss)
bon2 on2 vss v=v(on2_unit)*v(vin,vss)
bon3 on3 vss v=v(on3_unit)*v(vin,vss)
bon4 on4 vss v=v(on4_unit)*v(vin,vss)
bon5 on5 vss v=v(on5_unit)*v(vin,vss)
bon6 on6 vss v=v(on6_unit)*v(vin,vss)
bon7 on7 vss v=v(on7_unit)*v(vin,vss)
bon8 on8 vss v=v(on8_unit)*v(vin,vss)
bon9 on9 vss v=v(on9_unit)*v(vin,vss)
bon10 on10 vss v=v(on10_unit)*v(vin,vss)
bon11 on11 vss v=v(on11_unit)*v(vin,vss)
bon12 on12 vss v=v(on12_unit)*v(vin,vss)
bon13 on13 vss v=v(on13_unit)*v(vin,vss)
bon14 on14 vss v=v(on14_unit)*v(vin,vss)
bon15 on15 vss v=v(on15_unit)*v(vin,vss)
bon16 on16 vss v=v(on16_unit)*v(vin,vss)
bon17 on17 vss v=v(on17_unit)*v(vin,vss)
bon18 on18 vss v=v(on18_unit)*v(vin,vss)
bon19 on19 vss v=v(on19_unit)*v(vin,vss)
bon20 on20 vss v=v(on20_unit)*v(vin,vss)
bon21 on21 vss v=v(on21_unit)*v(vin,vss)
bon22 on22 vss v=v(on22_unit)*v(vin,vss)
bon23 on23 vss v=v(on23_unit)*v(vin,vss)
bon24 on24 vss v=v(on24_unit)*v(vin,vss)
bon25 on25 vss v=v(on25_unit)*v(vin,vss)
bon26 on26 vss v=v(on26_unit)*v(vin,vss)
bon27 on27 vss v=v(on27_unit)*v(vin,vss)
bon28 on28 vss v=v(on28_unit)*v(vin,vss)
bon29 on29 vss v=v(on29_unit)*v(vin,vss)
bon30 on30 vss v=v(on30_unit)*v(vin,vss)
bon31 on31 vss v=v(on31_unit)*v(vin,vss)
bon32 on32 vss v=v(on32_unit)*v(vin,vss)
bon33 on33 vss v=v(on33_unit)*v(vin,vss)
bon34 on34 vss v=v(on34_unit)*v(vin,vss)
bon35 on35 vss v=v(on35_unit)*v(vin,vss)
bon36 on36 vss v=v(on36_unit)*v(vin,vss)
bon37 on37 vss v=v(on37_unit)*v(vin,vss)
bon38 on38 vss v=v(on38_unit)*v(vin,vss)
bon39 on39 vss v=v(on39_unit)*v(vin,vss)
bon40 on40 vss v=v(on40_unit)*v(vin,vss)
bon41 on41 vss v=v(on41_unit)*v(vin,vss)
bon42 on42 vss v=v(on42_unit)*v(vin,vss)
bon43 on43 vss v=v(on43_unit)*v(vin,vss)
bon44 on44 vss v=v(on44_unit)*v(vin,vss)
bon45 on45 vss v=v(on45_unit)*v(vin,vss)
bon46 on46 vss v=v(on46_unit)*v(vin,vss)
bon47 on47 vss v=v(on47_unit)*v(vin,vss)
bon48 on48 vss v=v(on48_unit)*v(vin,vss)
bon49 on49 vss v=v(on49_unit)*v(vin,vss)
bon50 on50 vss v=v(on50_unit)*v(vin,vss)
bon51 on51 vss v=v(on51_unit)*v(vin,vss)
bon52 on52 vss v=v(on52_unit)*v(vin,vss)
bon53 on53 vss v=v(on53_unit)*v(vin,vss)
bon54 on54 vss v=v(on54_unit)*v(vin,vss)
bon55 on55 vss v=v(on55_unit)*v(vin,vss)
bon56 on56 vss v=v(on56_unit)*v(vin,vss)
bon57 on57 vss v=v(on57_unit)*v(vin,vss)
bon58 on58 vss v=v(on58_unit)*v(vin,vss)
bon59 on59 vss v=v(on59_unit)*v(vin,vss)
bon60 on60 vss v=v(on60_unit)*v(vin,vss)
bon61 on61 vss v=v(on61_unit)*v(vin,vss)
bon62 on62 vss v=v(on62_unit)*v(vin,vss)
bon63 on63 vss v=v(on63_unit)*v(vin,vss)
bon64 on64 vss v=v(on64_unit)*v(vin,vss)
bon65 on65 vss v=v(on65_unit)*v(vin,vss)
bon66 on66 vss v=v(on66_unit)*v(vin,vss)
bon67 on67 vss v=v(on67_unit)*v(vin,vss)
bon68 on68 vss v=v(on68_unit)*v(vin,vss)
bon69 on69 vss v=v(on69_unit)*v(vin,vss)
bon70 on70 vss v=v(on70_unit)*v(vin,vss)
bon71 on71 vss v=v(on71_unit)*v(vin,vss)
bon72 on72 vss v=v(on72_unit)*v(vin,vss)
bon73 on73 vss v=v(on73_unit)*v(vin,vss)
bon74 on74 vss v=v(on74_unit)*v(vin,vss)
bon75 on75 vss v=v(on75_unit)*v(vin,vss)
bon76 on76 vss v=v(on76_unit)*v(vin,vss)
bon77 on77 vss v=v(on77_unit)*v(vin,vss)
bon78 on78 vss v=v(on78_unit)*v(vin,vss)
bon79 on79 vss v=v(on79_unit)*v(vin,vss)
bon80 on80 vss v=v(on80_unit)*v(vin,vss)
bon81 on81 vss v=v(on81_unit)*v(vin,vss)
bon82 on82 vss v=v(on82_unit)*v(vin,vss)
bon83 on83 vss v=v(on83_unit)*v(vin,vss)
bon84 on84 vss v=v(on84_unit)*v(vin,vss)
bon85 on85 vss v=v(on85_unit)*v(vin,vss)
bon86 on86 vss v=v(on86_unit)*v(vin,vss)
bon87 on87 vss v=v(on87_unit)*v(vin,vss)
bon88 on88 vss v=v(on88_unit)*v(vin,vss)
bon89 on89 vss v=v(on89_unit)*v(vin,vss)
bon90 on90 vss v=v(on90_unit)*v(vin,vss)
bon91 on91 vss v=v(on91_unit)*v(vin,vss)
bon92 on92 vss v=v(on92_unit)*v(vin,vss)
bon93 on93 vss v=v(on93_unit)*v(vin,vss)
bon94 on94 vss v=v(on94_unit)*v(vin,vss)
bon95 on95 vss v=v(on95_unit)*v(vin,vss)
bon96 on96 vss v=v(on96_unit)*v(vin,vss)
bon97 on97 vss v=v(on97_unit)*v(vin,vss)
bon98 on98 vss v=v(on98_unit)*v(vin,vss)
bon99 on99 vss v=v(on99_unit)*v(vin,vss)
bon100 on100 vss v=v(on100_unit)*v(vin,vss)
bon101 on101 vss v=v(on101_unit)*v(vin,vss)
bon102 on102 vss v=v(on102_unit)*v(vin,vss)
bon103 on103 vss v=v(on103_unit)*v(vin,vss)
bon104 on104 vss v=v(on104_unit)*v(vin,vss)
bon105 on105 vss v=v(on105_unit)*v(vin,vss)
bon106 on106 vss v=v(on106_unit)*v(vin,vss)
bon107 on107 vss v=v(on107_unit)*v(vin,vss)
bon108 on108 vss v=v(on108_unit)*v(vin,vss)
bon109 on109 vss v=v(on109_unit)*v(vin,vss)
bon110 on110 vss v=v(on110_unit)*v(vin,vss)
bon111 on111 vss v=v(on111_unit)*v(vin,vss)
bon112 on112 vss v=v(on112_unit)*v(vin,vss)
bon113 on113 vss v=v(on113_unit)*v(vin,vss)
bon114 on114 vss v=v(on114_unit)*v(vin,vss)
bon115 on115 vss v=v(on115_unit)*v(vin,vss)
bon116 on116 vss v=v(on116_unit)*v(vin,vss)
bon117 on117 vss v=v(on117_unit)*v(vin,vss)
bon118 on118 vss v=v(on118_unit)*v(vin,vss)
bon119 on119 vss v=v(on119_unit)*v(vin,vss)
bon120 on120 vss v=v(on120_unit)*v(vin,vss)
bon121 on121 vss v=v(on121_unit)*v(vin,vss)
bon122 on122 vss v=v(on122_unit)*v(vin,vss)
bon123 on123 vss v=v(on123_unit)*v(vin,vss)
bon124 on124 vss v=v(on124_unit)*v(vin,vss)
bon125 on125 vss v=v(on125_unit)*v(vin,vss)
bon126 on126 vss v=v(on126_unit)*v(vin,vss)
bon127 on127 vss v=v(on127_unit)*v(vin,vss)
bon128 on128 vss v=v(on128_unit)*v(vin,vss)
bon129 on129 vss v=v(on129_unit)*v(vin,vss)
bon130 on130 vss v=v(on130_unit)*v(vin,vss)
bon131 on131 vss v=v(on131_unit)*v(vin,vss)
bon132 on132 vss v=v(on132_unit)*v(vin,vss)
bon133 on133 vss v=v(on133_unit)*v(vin,vss)
bon134 on134 vss v=v(on134_unit)*v(vin,vss)
bon135 on135 vss v=v(on135_unit)*v(vin,vss)
bon136 on136 vss v=v(on136_unit)*v(vin,vss)
bon137 on137 vss v=v(on137_unit)*v(vin,vss)
bon138 on138 vss v=v(on138_unit)*v(vin,vss)
bon139 on139 vss v=v(on139_unit)*v(vin,vss)
bon140 on140 vss v=v(on140_unit)*v(vin,vss)
bon141 on141 vss v=v(on141_unit)*v(vin,vss)
bon142 on142 vss v=v(on142_unit)*v(vin,vss)
bon143 on143 vss v=v(on143_unit)*v(vin,vss)
bon144 on144 vss v=v(on144_unit)*v(vin,vss)
bon145 on145 vss v=v(on145_unit)*v(vin,vss)
bon146 on146 vss v=v(on146_unit)*v(vin,vss)
bon147 on147 vss v=v(on147_unit)*v(vin,vss)
bon148 on148 vss v=v(on148_unit)*v(vin,vss)
bon149 on149 vss v=v(on149_unit)*v(vin,vss)
bon150 on150 vss v=v(on150_unit)*v(vin,vss)
bon151 on151 vss v=v(on151_unit)*v(vin,vss)
bon152 on152 vss v=v(on152_unit)*v(vin,vss)
bon153 on153 vss v=v(on153_unit)*v(vin,vss)
bon154 on154 vss v=v(on154_unit)*v(vin,vss)
bon155 on155 vss v=v(on155_unit)*v(vin,vss)
bon156 on156 vss v=v(on156_unit)*v(vin,vss)
bon157 on157 vss v=v(on157_unit)*v(vin,vss)
bon158 on158 vss v=v(on158_unit)*v(vin,vss)
bon159 on159 vss v=v(on159_unit)*v(vin,vss)
bon160 on160 vss v=v(on160_unit)*v(vin,vss)
bon161 on161 vss v=v(on161_unit)*v(vin,vss)
bon162 on162 vss v=v(on162_unit)*v(vin,vss)
bon163 on163 vss v=v(on163_unit)*v(vin,vss)
bon164 on164 vss v=v(on164_unit)*v(vin,vss)
bon165 on165 vss v=v(on165_unit)*v(vin,vss)
bon166 on166 vss v=v(on166_unit)*v(vin,vss)
bon167 on167 vss v=v(on167_unit)*v(vin,vss)
bon168 on168 vss v=v(on168_unit)*v(vin,vss)
bon169 on169 vss v=v(on169_unit)*v(vin,vss)
bon170 on170 vss v=v(on170_unit)*v(vin,vss)
bon171 on171 vss v=v(on171_unit)*v(vin,vss)
bon172 on172 vss v=v(on172_unit)*v(vin,vss)
bon173 on173 vss v=v(on173_unit)*v(vin,vss)
bon174 on174 vss v=v(on174_unit)*v(vin,vss)
bon175 on175 vss v=v(on175_unit)*v(vin,vss)
bon176 on176 vss v=v(on176_unit)*v(vin,vss)
bon177 on177 vss v=v(on177_unit)*v(vin,vss)
bon178 on178 vss v=v(on178_unit)*v(vin,vss)
bon179 on179 vss v=v(on179_unit)*v(vin,vss)
bon180 on180 vss v=v(on180_unit)*v(vin,vss)
bon181 on181 vss v=v(on181_unit)*v(vin,vss)
bon182 on182 vss v=v(on182_unit)*v(vin,vss)
bon183 on183 vss v=v(on183_unit)*v(vin,vss)
bon184 on184 vss v=v(on184_unit)*v(vin,vss)
bon185 on185 vss v=v(on185_unit)*v(vin,vss)
bon186 on186 vss v=v(on186_unit)*v(vin,vss)
bon187 on187 vss v=v(on187_unit)*v(vin,vss)
bon188 on188 vss v=v(on188_unit)*v(vin,vss)
bon189 on189 vss v=v(on189_unit)*v(vin,vss)
bon190 on190 vss v=v(on190_unit)*v(vin,vss)
bon191 on191 vss v=v(on191_unit)*v(vin,vss)
bon192 on192 vss v=v(on192_unit)*v(vin,vss)
bon193 on193 vss v=v(on193_unit)*v(vin,vss)
bon194 on194 vss v=v(on194_unit)*v(vin,vss)
bon195 on195 vss v=v(on195_unit)*v(vin,vss)
bon196 on196 vss v=v(on196_unit)*v(vin,vss)
bon197 on197 vss v=v(on197_unit)*v(vin,vss)
bon198 on198 vss v=v(on198_unit)*v(vin,vss)
bon199 on199 vss v=v(on199_unit)*v(vin,vss)
bon200 on200 vss v=v(on200_unit)*v(vin,vss)
bon201 on201 vss v=v(on201_unit)*v(vin,vss)
bon202 on202 vss v=v(on202_unit)*v(vin,vss)
bon203 on203 vss v=v(on203_unit)*v(vin,vss)
bon204 on204 vss v=v(on204_unit)*v(vin,vss)
bon205 on205 vss v=v(on205_unit)*v(vin,vss)
bon206 on206 vss v=v(on206_unit)*v(vin,vss)
bon207 on207 vss v=v(on207_unit)*v(vin,vss)
bon208 on208 vss v=v(on208_unit)*v(vin,vss)
bon209 on209 vss v=v(on209_unit)*v(vin,vss)
bon210 on210 vss v=v(on210_unit)*v(vin,vss)
bon211 on211 vss v=v(on211_unit)*v(vin,vss)
bon212 on212 vss v=v(on212_unit)*v(vin,vss)
bon213 on213 vss v=v(on213_unit)*v(vin,vss)
bon214 on214 vss v=v(on214_unit)*v(vin,vss)
bon215 on215 vss v=v(on215_unit)*v(vin,vss)
bon216 on216 vss v=v(on216_unit)*v(vin,vss)
bon217 on217 vss v=v(on217_unit)*v(vin,vss)
bon218 on218 vss v=v(on218_unit)*v(vin,vss)
bon219 on219 vss v=v(on219_unit)*v(vin,vss)
bon220 on220 vss v=v(on220_unit)*v(vin,vss)
bon221 on221 vss v=v(on221_unit)*v(vin,vss)
bon222 on222 vss v=v(on222_unit)*v(vin,vss)
bon223 on223 vss v=v(on223_unit)*v(vin,vss)
bon224 on224 vss v=v(on224_unit)*v(vin,vss)
bon225 on225 vss v=v(on225_unit)*v(vin,vss)
bon226 on226 vss v=v(on226_unit)*v(vin,vss)
bon227 on227 vss v=v(on227_unit)*v(vin,vss)
bon228 on228 vss v=v(on228_unit)*v(vin,vss)
bon229 on229 vss v=v(on229_unit)*v(vin,vss)
bon230 on230 vss v=v(on230_unit)*v(vin,vss)
bon231 on231 vss v=v(on231_unit)*v(vin,vss)
bon232 on232 vss v=v(on232_unit)*v(vin,vss)
bon233 on233 vss v=v(on233_unit)*v(vin,vss)
bon234 on234 vss v=v(on234_unit)*v(vin,vss)
bon235 on235 vss v=v(on235_unit)*v(vin,vss)
bon236 on236 vss v=v(on236_unit)*v(vin,vss)
bon237 on237 vss v=v(on237_unit)*v(vin,vss)
bon238 on238 vss v=v(on238_unit)*v(vin,vss)
bon239 on239 vss v=v(on239_unit)*v(vin,vss)
bon240 on240 vss v=v(on240_unit)*v(vin,vss)
bon241 on241 vss v=v(on241_unit)*v(vin,vss)
bon242 on242 vss v=v(on242_unit)*v(vin,vss)
bon243 on243 vss v=v(on243_unit)*v(vin,vss)
bon244 on244 vss v=v(on244_unit)*v(vin,vss)
bon245 on245 vss v=v(on245_unit)*v(vin,vss)
bon246 on246 vss v=v(on246_unit)*v(vin,vss)
bon247 on247 vss v=v(on247_unit)*v(vin,vss)
bon248 on248 vss v=v(on248_unit)*v(vin,vss)
bon249 on249 vss v=v(on249_unit)*v(vin,vss)
bon250 on250 vss v=v(on250_unit)*v(vin,vss)
bon251 on251 vss v=v(on251_unit)*v(vin,vss)
bon252 on252 vss v=v(on252_unit)*v(vin,vss)
bon253 on253 vss v=v(on253_unit)*v(vin,vss)
bon254 on254 vss v=v(on254_unit)*v(vin,vss)
bon255 on255 vss v=v(on255_unit)*v(vin,vss)

.ends ldo_logic
