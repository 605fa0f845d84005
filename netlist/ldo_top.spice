* Windowed LDO: analog top with the accumulator in co-simulation
* Its 256-wide statements are written by scripts/gen_netlists.py: edit the
* script, then run `python3 scripts/gen_netlists.py netlist netlist`.

.include ldo_analog_routed.spice
.include ldo_fine_array.spice
.include ldo_logic.spice

.subckt ldo_top vin vss vout vref clk rst_n
+ preset0 preset1 preset2 preset3 preset4 preset5 preset6 preset7
+ code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3 fine4 fine5 fine6

* The fine array is a schematic cell beside the drawn analog core, until it
* is drawn too.
xfine fine0 fine1 fine2 fine3 fine4 fine5 fine6 vin vout vss ldo_fine_array

xanalog vin vss vout vref clk above below far_above far_below on0 on1 on2 on3 on4 on5 on6 on7 on8
+ on9 on10 on11 on12 on13 on14 on15 on16 on17 on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28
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
+ on248 on249 on250 on251 on252 on253 on254 on255 ldo_analog_routed

xlogic vin vss clk rst_n above below far_above far_below preset0 preset1 preset2 preset3 preset4
+ preset5 preset6 preset7 code0 code1 code2 code3 code4 code5 code6 code7 fine0 fine1 fine2 fine3
+ fine4 fine5 fine6 on0 on1 on2 on3 on4 on5 on6 on7 on8 on9 on10 on11 on12 on13 on14 on15 on16 on17
+ on18 on19 on20 on21 on22 on23 on24 on25 on26 on27 on28 on29 on30 on31 on32 on33 on34 on35 on36
+ on37 on38 on39 on40 on41 on42 on43 on44 on45 on46 on47 on48 on49 on50 on51 on52 on53 on54 on55
+ on56 on57 on58 on59 on60 on61 on62 on63 on64 on65 on66 on67 on68 on69 on70 on71 on72 on73 on74
+ on75 on76 on77 on78 on79 on80 on81 on82 on83 on84 on85 on86 on87 on88 on89 on90 on91 on92 on93
+ on94 on95 on96 on97 on98 on99 on100 on101 on102 on103 on104 on105 on106 on107 on108 on109 on110
+ on111 on112 on113 on114 on115 on116 on117 on118 on119 on120 on121 on122 on123 on124 on125 on126
+ on127 on128 on129 on130 on131 on132 on133 on134 on135 on136 on137 on138 on139 on140 on141 on142
+ on143 on144 on145 on146 on147 on148 on149 on150 on151 on152 on153 on154 on155 on156 on157 on158
+ on159 on160 on161 on162 on163 on164 on165 on166 on167 on168 on169 on170 on171 on172 on173 on174
+ on175 on176 on177 on178 on179 on180 on181 on182 on183 on184 on185 on186 on187 on188 on189 on190
+ on191 on192 on193 on194 on195 on196 on197 on198 on199 on200 on201 on202 on203 on204 on205 on206
+ on207 on208 on209 on210 on211 on212 on213 on214 on215 on216 on217 on218 on219 on220 on221 on222
+ on223 on224 on225 on226 on227 on228 on229 on230 on231 on232 on233 on234 on235 on236 on237 on238
+ on239 on240 on241 on242 on243 on244 on245 on246 on247 on248 on249 on250 on251 on252 on253 on254
+ on255 ldo_logic
.ends ldo_top
