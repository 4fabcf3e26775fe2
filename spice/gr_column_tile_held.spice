* the tile of three strips between the array's end caps, which hold metal only

.subckt gr_column_tile_held col_0 out_0 col_1 out_1 col_2 out_2 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss
x0 col_0 out_0 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x1 col_1 out_1 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
x2 col_2 out_2 vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss gr_column
.ends
