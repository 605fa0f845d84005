* Fine array of the LDO pass device, seven binary-weighted bits below one coarse unit

* Each bit's resistor is the coarse unit's own 0.35 um by 78.5 um strip,
* repeated in series, so every strip carries the same contact head as the
* unit's and the bits track it at every corner. One strip of the summed
* length has a single head for the whole bit. It left the bits up to 3.5 %
* strong against 2.3 % for the series strips, and the carry into the next
* coarse unit then moved VOUT the wrong way. The generator draws straight
* strips only, so a drawn array will extract as these 254 strips anyway.
* They cost about 0.2 s of expansion and, in a transient of the coarse array
* alone, about 18 % more time in load and factoring.

.subckt ldo_fine_array fine0 fine1 fine2 fine3 fine4 fine5 fine6 vin vout vss

* The switch of bit 4 and below is at the minimum width, which keeps it at
* most 1.65 % of the strips (bit 4). Every share is largest at ss_cold, not
* at ss_hot.

* bit 0, 1/128 of a unit
xmn0 gate0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp0 gate0 fine0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw0 drain0 gate0 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr0_0 drain0 link0_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_1 link0_1 link0_2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_2 link0_2 link0_3 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_3 link0_3 link0_4 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_4 link0_4 link0_5 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_5 link0_5 link0_6 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_6 link0_6 link0_7 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_7 link0_7 link0_8 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_8 link0_8 link0_9 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_9 link0_9 link0_10 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_10 link0_10 link0_11 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_11 link0_11 link0_12 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_12 link0_12 link0_13 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_13 link0_13 link0_14 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_14 link0_14 link0_15 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_15 link0_15 link0_16 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_16 link0_16 link0_17 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_17 link0_17 link0_18 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_18 link0_18 link0_19 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_19 link0_19 link0_20 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_20 link0_20 link0_21 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_21 link0_21 link0_22 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_22 link0_22 link0_23 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_23 link0_23 link0_24 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_24 link0_24 link0_25 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_25 link0_25 link0_26 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_26 link0_26 link0_27 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_27 link0_27 link0_28 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_28 link0_28 link0_29 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_29 link0_29 link0_30 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_30 link0_30 link0_31 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_31 link0_31 link0_32 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_32 link0_32 link0_33 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_33 link0_33 link0_34 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_34 link0_34 link0_35 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_35 link0_35 link0_36 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_36 link0_36 link0_37 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_37 link0_37 link0_38 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_38 link0_38 link0_39 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_39 link0_39 link0_40 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_40 link0_40 link0_41 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_41 link0_41 link0_42 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_42 link0_42 link0_43 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_43 link0_43 link0_44 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_44 link0_44 link0_45 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_45 link0_45 link0_46 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_46 link0_46 link0_47 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_47 link0_47 link0_48 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_48 link0_48 link0_49 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_49 link0_49 link0_50 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_50 link0_50 link0_51 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_51 link0_51 link0_52 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_52 link0_52 link0_53 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_53 link0_53 link0_54 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_54 link0_54 link0_55 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_55 link0_55 link0_56 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_56 link0_56 link0_57 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_57 link0_57 link0_58 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_58 link0_58 link0_59 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_59 link0_59 link0_60 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_60 link0_60 link0_61 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_61 link0_61 link0_62 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_62 link0_62 link0_63 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_63 link0_63 link0_64 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_64 link0_64 link0_65 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_65 link0_65 link0_66 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_66 link0_66 link0_67 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_67 link0_67 link0_68 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_68 link0_68 link0_69 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_69 link0_69 link0_70 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_70 link0_70 link0_71 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_71 link0_71 link0_72 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_72 link0_72 link0_73 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_73 link0_73 link0_74 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_74 link0_74 link0_75 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_75 link0_75 link0_76 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_76 link0_76 link0_77 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_77 link0_77 link0_78 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_78 link0_78 link0_79 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_79 link0_79 link0_80 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_80 link0_80 link0_81 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_81 link0_81 link0_82 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_82 link0_82 link0_83 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_83 link0_83 link0_84 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_84 link0_84 link0_85 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_85 link0_85 link0_86 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_86 link0_86 link0_87 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_87 link0_87 link0_88 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_88 link0_88 link0_89 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_89 link0_89 link0_90 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_90 link0_90 link0_91 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_91 link0_91 link0_92 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_92 link0_92 link0_93 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_93 link0_93 link0_94 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_94 link0_94 link0_95 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_95 link0_95 link0_96 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_96 link0_96 link0_97 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_97 link0_97 link0_98 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_98 link0_98 link0_99 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_99 link0_99 link0_100 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_100 link0_100 link0_101 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_101 link0_101 link0_102 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_102 link0_102 link0_103 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_103 link0_103 link0_104 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_104 link0_104 link0_105 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_105 link0_105 link0_106 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_106 link0_106 link0_107 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_107 link0_107 link0_108 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_108 link0_108 link0_109 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_109 link0_109 link0_110 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_110 link0_110 link0_111 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_111 link0_111 link0_112 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_112 link0_112 link0_113 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_113 link0_113 link0_114 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_114 link0_114 link0_115 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_115 link0_115 link0_116 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_116 link0_116 link0_117 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_117 link0_117 link0_118 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_118 link0_118 link0_119 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_119 link0_119 link0_120 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_120 link0_120 link0_121 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_121 link0_121 link0_122 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_122 link0_122 link0_123 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_123 link0_123 link0_124 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_124 link0_124 link0_125 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_125 link0_125 link0_126 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_126 link0_126 link0_127 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr0_127 link0_127 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

* bit 1
xmn1 gate1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp1 gate1 fine1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 drain1 gate1 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr1_0 drain1 link1_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_1 link1_1 link1_2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_2 link1_2 link1_3 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_3 link1_3 link1_4 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_4 link1_4 link1_5 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_5 link1_5 link1_6 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_6 link1_6 link1_7 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_7 link1_7 link1_8 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_8 link1_8 link1_9 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_9 link1_9 link1_10 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_10 link1_10 link1_11 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_11 link1_11 link1_12 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_12 link1_12 link1_13 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_13 link1_13 link1_14 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_14 link1_14 link1_15 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_15 link1_15 link1_16 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_16 link1_16 link1_17 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_17 link1_17 link1_18 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_18 link1_18 link1_19 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_19 link1_19 link1_20 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_20 link1_20 link1_21 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_21 link1_21 link1_22 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_22 link1_22 link1_23 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_23 link1_23 link1_24 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_24 link1_24 link1_25 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_25 link1_25 link1_26 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_26 link1_26 link1_27 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_27 link1_27 link1_28 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_28 link1_28 link1_29 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_29 link1_29 link1_30 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_30 link1_30 link1_31 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_31 link1_31 link1_32 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_32 link1_32 link1_33 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_33 link1_33 link1_34 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_34 link1_34 link1_35 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_35 link1_35 link1_36 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_36 link1_36 link1_37 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_37 link1_37 link1_38 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_38 link1_38 link1_39 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_39 link1_39 link1_40 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_40 link1_40 link1_41 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_41 link1_41 link1_42 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_42 link1_42 link1_43 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_43 link1_43 link1_44 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_44 link1_44 link1_45 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_45 link1_45 link1_46 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_46 link1_46 link1_47 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_47 link1_47 link1_48 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_48 link1_48 link1_49 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_49 link1_49 link1_50 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_50 link1_50 link1_51 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_51 link1_51 link1_52 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_52 link1_52 link1_53 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_53 link1_53 link1_54 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_54 link1_54 link1_55 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_55 link1_55 link1_56 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_56 link1_56 link1_57 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_57 link1_57 link1_58 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_58 link1_58 link1_59 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_59 link1_59 link1_60 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_60 link1_60 link1_61 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_61 link1_61 link1_62 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_62 link1_62 link1_63 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr1_63 link1_63 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

* bit 2
xmn2 gate2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 gate2 fine2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2 drain2 gate2 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2_0 drain2 link2_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_1 link2_1 link2_2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_2 link2_2 link2_3 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_3 link2_3 link2_4 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_4 link2_4 link2_5 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_5 link2_5 link2_6 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_6 link2_6 link2_7 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_7 link2_7 link2_8 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_8 link2_8 link2_9 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_9 link2_9 link2_10 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_10 link2_10 link2_11 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_11 link2_11 link2_12 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_12 link2_12 link2_13 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_13 link2_13 link2_14 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_14 link2_14 link2_15 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_15 link2_15 link2_16 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_16 link2_16 link2_17 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_17 link2_17 link2_18 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_18 link2_18 link2_19 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_19 link2_19 link2_20 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_20 link2_20 link2_21 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_21 link2_21 link2_22 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_22 link2_22 link2_23 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_23 link2_23 link2_24 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_24 link2_24 link2_25 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_25 link2_25 link2_26 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_26 link2_26 link2_27 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_27 link2_27 link2_28 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_28 link2_28 link2_29 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_29 link2_29 link2_30 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_30 link2_30 link2_31 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr2_31 link2_31 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

* bit 3
xmn3 gate3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 gate3 fine3 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3 drain3 gate3 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3_0 drain3 link3_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_1 link3_1 link3_2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_2 link3_2 link3_3 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_3 link3_3 link3_4 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_4 link3_4 link3_5 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_5 link3_5 link3_6 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_6 link3_6 link3_7 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_7 link3_7 link3_8 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_8 link3_8 link3_9 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_9 link3_9 link3_10 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_10 link3_10 link3_11 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_11 link3_11 link3_12 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_12 link3_12 link3_13 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_13 link3_13 link3_14 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_14 link3_14 link3_15 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr3_15 link3_15 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

* bit 4
xmn4 gate4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 gate4 fine4 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4 drain4 gate4 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4_0 drain4 link4_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_1 link4_1 link4_2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_2 link4_2 link4_3 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_3 link4_3 link4_4 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_4 link4_4 link4_5 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_5 link4_5 link4_6 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_6 link4_6 link4_7 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr4_7 link4_7 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

* bit 5
xmn5 gate5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp5 gate5 fine5 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.7 um is 1.92 % of the four strips at ss_cold, 0.65 um would be 2.13 %
xsw5 drain5 gate5 vin vin sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xr5_0 drain5 link5_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr5_1 link5_1 link5_2 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr5_2 link5_2 link5_3 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr5_3 link5_3 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

* bit 6, half a unit
xmn6 gate6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp6 gate6 fine6 vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1.3 um is 1.89 % of the two strips at ss_cold. 1.25 um would be 1.97 %,
* which leaves no room for the switch's threshold mismatch.
xsw6 drain6 gate6 vin vin sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xr6_0 drain6 link6_1 vss sky130_fd_pr__res_high_po_0p35 l=78.5
xr6_1 link6_1 vout vss sky130_fd_pr__res_high_po_0p35 l=78.5

.ends ldo_fine_array
