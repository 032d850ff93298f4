library (cells) {
    cell ("sky130_fd_sc_hd__pair") {
        pin ("A", "B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "A&B";
        }
    }
    cell ("sky130_fd_sc_hd__inout") {
        pin ("P") {
            direction : "inout";
        }
    }
    cell ("sky130_fd_sc_hd__no_direction") {
        pin ("A") {
            capacitance : 0.002;
        }
    }
}
