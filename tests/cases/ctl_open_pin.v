// Tiny routed netlist with an input pin left open
module mudsense_ctl (clk,
    ground_on,
    rstn,
    sense_on,
    test);
 input clk;
 output ground_on;
 input rstn;
 output sense_on;
 input test;

 wire \state[0] ;
 wire tie_high;
 wire [1:0] bus;
 /* a block comment
    over two lines */
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(bus[1]),
    .Q(\state[0] ),
    .RESET_B(rstn),
    .CLK(clk));
 sky130_fd_sc_hd__nand2_1 _1_ (.A(),
    .B(tie_high),
    .Y(bus[1]));
 sky130_fd_sc_hd__inv_1 _2_ (.A(\state[0] ),
    .Y(bus[0]));
 sky130_fd_sc_hd__conb_1 tie (.HI(tie_high));
 sky130_fd_sc_hd__nand2_1 _3_ (.A(1'b1),
    .B(bus[0]),
    .Y(ground_on));
 sky130_fd_sc_hd__decap_3 decap_0 ();
 sky130_fd_sc_hd__fill_1 fill_0 ();
 sky130_fd_sc_hd__fill_1 fill_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 tap_0 ();
 assign sense_on = \state[0] ;
endmodule
