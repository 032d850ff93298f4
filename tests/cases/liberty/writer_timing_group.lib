            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_sky130_fd_sc_hd__inv_1_2_2") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.05000000000");
                    values("0.02034330000, 0.1628902000", \
                        "0.08012360000, 0.2799442000");
                }
                cell_fall ("del_sky130_fd_sc_hd__inv_1_2_2") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.05000000000");
                    values("0.02100000000, 0.2170000000", \
                        "0.1190000000, 0.3150000000");
                }
                rise_transition ("del_sky130_fd_sc_hd__inv_1_2_2") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.05000000000");
                    values("0.02000000000, 0.2160000000", \
                        "0.1180000000, 0.3140000000");
                }
                fall_transition ("del_sky130_fd_sc_hd__inv_1_2_2") {
                    index_1("0.01000000000, 0.5000000000");
                    index_2("0.001000000000, 0.05000000000");
                    values("0.01400000000, 0.2100000000", \
                        "0.1120000000, 0.3080000000");
                }
            }
