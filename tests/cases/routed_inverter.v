module chain (a,
    y);
 input a;
 output y;

 wire \mid[0] ;

 sky130_fd_sc_hd__inv_1 _1_ (.A(a),
    .Y(\mid[0] ));
 sky130_fd_sc_hd__inv_1 \stage$2  (.A(\mid[0] ),
    .Y(y));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 FILLER_0_2 ();
endmodule
