// One instance of each cell with conditional timing groups, every pin on a port of its own
module cells (
    aoi_a1_n, aoi_a2_n, aoi_b1, aoi_b2, aoi_y,
    adder_a, adder_b, adder_cin, adder_cout, adder_sum,
    equal_a, equal_b, equal_y
);
    input aoi_a1_n, aoi_a2_n, aoi_b1, aoi_b2;
    input adder_a, adder_b, adder_cin;
    input equal_a, equal_b;
    output aoi_y, adder_cout, adder_sum, equal_y;

    sky130_fd_sc_hd__a2bb2oi_1 aoi (.A1_N(aoi_a1_n), .A2_N(aoi_a2_n), .B1(aoi_b1), .B2(aoi_b2), .Y(aoi_y));
    sky130_fd_sc_hd__fa_1 adder (.A(adder_a), .B(adder_b), .CIN(adder_cin), .COUT(adder_cout), .SUM(adder_sum));
    sky130_fd_sc_hd__xnor2_1 equal (.A(equal_a), .B(equal_b), .Y(equal_y));
endmodule
