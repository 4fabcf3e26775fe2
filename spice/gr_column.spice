* growrange-column, one readout column: the strip of the array

.subckt gr_column col out vclamp vbt vcn vcp vbs vcs ph_rst ph_out ph_ls vdd vss
xsink col vbs vcs vss col_sink
xota vclamp inn ota vbt vcn vcp vdd vss ota
xnet col inn ota out ph_rst ph_out ph_ls vdd vss sc_net
.ends
