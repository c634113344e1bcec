# radka28 core device sizes

# Bias cell: RZ is an rsil string in series with an rppd pair about RC
set rzs_segments 12
set rzs_length 52.985
set rzp_length 47.42
set rc_length 6.269
set rf_length 4.54
set rrep_length 181.27
set cf_width 68.8

# Stage 1
set rb1_length 6.27
set rp1_length 0.733
set cin_side 35.53

# Stage 2 and node N
set cc_side 11.03
set rn_length 17.62
set rp2_length 1.116
set cout_side 11.83
set cn_count 7
set cn_side 60.0
