* the array: 160 strips between two end caps of metal only, and the bias block at its left end

.subckt gr_array
+ col_0 out_0 col_1 out_1 col_2 out_2 col_3 out_3 col_4 out_4 col_5 out_5 col_6 out_6 col_7 out_7
+ col_8 out_8 col_9 out_9 col_10 out_10 col_11 out_11 col_12 out_12 col_13 out_13 col_14 out_14 col_15 out_15
+ col_16 out_16 col_17 out_17 col_18 out_18 col_19 out_19 col_20 out_20 col_21 out_21 col_22 out_22 col_23 out_23
+ col_24 out_24 col_25 out_25 col_26 out_26 col_27 out_27 col_28 out_28 col_29 out_29 col_30 out_30 col_31 out_31
+ col_32 out_32 col_33 out_33 col_34 out_34 col_35 out_35 col_36 out_36 col_37 out_37 col_38 out_38 col_39 out_39
+ col_40 out_40 col_41 out_41 col_42 out_42 col_43 out_43 col_44 out_44 col_45 out_45 col_46 out_46 col_47 out_47
+ col_48 out_48 col_49 out_49 col_50 out_50 col_51 out_51 col_52 out_52 col_53 out_53 col_54 out_54 col_55 out_55
+ col_56 out_56 col_57 out_57 col_58 out_58 col_59 out_59 col_60 out_60 col_61 out_61 col_62 out_62 col_63 out_63
+ col_64 out_64 col_65 out_65 col_66 out_66 col_67 out_67 col_68 out_68 col_69 out_69 col_70 out_70 col_71 out_71
+ col_72 out_72 col_73 out_73 col_74 out_74 col_75 out_75 col_76 out_76 col_77 out_77 col_78 out_78 col_79 out_79
+ col_80 out_80 col_81 out_81 col_82 out_82 col_83 out_83 col_84 out_84 col_85 out_85 col_86 out_86 col_87 out_87
+ col_88 out_88 col_89 out_89 col_90 out_90 col_91 out_91 col_92 out_92 col_93 out_93 col_94 out_94 col_95 out_95
+ col_96 out_96 col_97 out_97 col_98 out_98 col_99 out_99 col_100 out_100 col_101 out_101 col_102 out_102 col_103 out_103
+ col_104 out_104 col_105 out_105 col_106 out_106 col_107 out_107 col_108 out_108 col_109 out_109 col_110 out_110 col_111 out_111
+ col_112 out_112 col_113 out_113 col_114 out_114 col_115 out_115 col_116 out_116 col_117 out_117 col_118 out_118 col_119 out_119
+ col_120 out_120 col_121 out_121 col_122 out_122 col_123 out_123 col_124 out_124 col_125 out_125 col_126 out_126 col_127 out_127
+ col_128 out_128 col_129 out_129 col_130 out_130 col_131 out_131 col_132 out_132 col_133 out_133 col_134 out_134 col_135 out_135
+ col_136 out_136 col_137 out_137 col_138 out_138 col_139 out_139 col_140 out_140 col_141 out_141 col_142 out_142 col_143 out_143
+ col_144 out_144 col_145 out_145 col_146 out_146 col_147 out_147 col_148 out_148 col_149 out_149 col_150 out_150 col_151 out_151
+ col_152 out_152 col_153 out_153 col_154 out_154 col_155 out_155 col_156 out_156 col_157 out_157 col_158 out_158 col_159 out_159
+ ibias en vclamp ph_rst ph_out ph_ls vdd vss
xbias ibias en vclamp vbt vcn vcp vbs vcs vdd vss bias
x0 col_0 out_0 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x1 col_1 out_1 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x2 col_2 out_2 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x3 col_3 out_3 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x4 col_4 out_4 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x5 col_5 out_5 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x6 col_6 out_6 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x7 col_7 out_7 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x8 col_8 out_8 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x9 col_9 out_9 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x10 col_10 out_10 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x11 col_11 out_11 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x12 col_12 out_12 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x13 col_13 out_13 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x14 col_14 out_14 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x15 col_15 out_15 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x16 col_16 out_16 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x17 col_17 out_17 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x18 col_18 out_18 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x19 col_19 out_19 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x20 col_20 out_20 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x21 col_21 out_21 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x22 col_22 out_22 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x23 col_23 out_23 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x24 col_24 out_24 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x25 col_25 out_25 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x26 col_26 out_26 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x27 col_27 out_27 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x28 col_28 out_28 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x29 col_29 out_29 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x30 col_30 out_30 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x31 col_31 out_31 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x32 col_32 out_32 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x33 col_33 out_33 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x34 col_34 out_34 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x35 col_35 out_35 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x36 col_36 out_36 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x37 col_37 out_37 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x38 col_38 out_38 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x39 col_39 out_39 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x40 col_40 out_40 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x41 col_41 out_41 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x42 col_42 out_42 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x43 col_43 out_43 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x44 col_44 out_44 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x45 col_45 out_45 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x46 col_46 out_46 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x47 col_47 out_47 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x48 col_48 out_48 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x49 col_49 out_49 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x50 col_50 out_50 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x51 col_51 out_51 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x52 col_52 out_52 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x53 col_53 out_53 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x54 col_54 out_54 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x55 col_55 out_55 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x56 col_56 out_56 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x57 col_57 out_57 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x58 col_58 out_58 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x59 col_59 out_59 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x60 col_60 out_60 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x61 col_61 out_61 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x62 col_62 out_62 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x63 col_63 out_63 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x64 col_64 out_64 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x65 col_65 out_65 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x66 col_66 out_66 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x67 col_67 out_67 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x68 col_68 out_68 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x69 col_69 out_69 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x70 col_70 out_70 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x71 col_71 out_71 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x72 col_72 out_72 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x73 col_73 out_73 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x74 col_74 out_74 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x75 col_75 out_75 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x76 col_76 out_76 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x77 col_77 out_77 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x78 col_78 out_78 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x79 col_79 out_79 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x80 col_80 out_80 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x81 col_81 out_81 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x82 col_82 out_82 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x83 col_83 out_83 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x84 col_84 out_84 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x85 col_85 out_85 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x86 col_86 out_86 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x87 col_87 out_87 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x88 col_88 out_88 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x89 col_89 out_89 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x90 col_90 out_90 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x91 col_91 out_91 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x92 col_92 out_92 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x93 col_93 out_93 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x94 col_94 out_94 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x95 col_95 out_95 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x96 col_96 out_96 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x97 col_97 out_97 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x98 col_98 out_98 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x99 col_99 out_99 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x100 col_100 out_100 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x101 col_101 out_101 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x102 col_102 out_102 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x103 col_103 out_103 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x104 col_104 out_104 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x105 col_105 out_105 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x106 col_106 out_106 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x107 col_107 out_107 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x108 col_108 out_108 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x109 col_109 out_109 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x110 col_110 out_110 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x111 col_111 out_111 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x112 col_112 out_112 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x113 col_113 out_113 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x114 col_114 out_114 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x115 col_115 out_115 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x116 col_116 out_116 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x117 col_117 out_117 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x118 col_118 out_118 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x119 col_119 out_119 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x120 col_120 out_120 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x121 col_121 out_121 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x122 col_122 out_122 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x123 col_123 out_123 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x124 col_124 out_124 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x125 col_125 out_125 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x126 col_126 out_126 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x127 col_127 out_127 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x128 col_128 out_128 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x129 col_129 out_129 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x130 col_130 out_130 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x131 col_131 out_131 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x132 col_132 out_132 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x133 col_133 out_133 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x134 col_134 out_134 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x135 col_135 out_135 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x136 col_136 out_136 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x137 col_137 out_137 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x138 col_138 out_138 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x139 col_139 out_139 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x140 col_140 out_140 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x141 col_141 out_141 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x142 col_142 out_142 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x143 col_143 out_143 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x144 col_144 out_144 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x145 col_145 out_145 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x146 col_146 out_146 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x147 col_147 out_147 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x148 col_148 out_148 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x149 col_149 out_149 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x150 col_150 out_150 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x151 col_151 out_151 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x152 col_152 out_152 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x153 col_153 out_153 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x154 col_154 out_154 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x155 col_155 out_155 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x156 col_156 out_156 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x157 col_157 out_157 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x158 col_158 out_158 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x159 col_159 out_159 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
.ends
