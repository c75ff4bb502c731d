// Four pad channels, each a driver, a receiver and a clamp on one block pad.
module kumo_bank (
    PAD0, A0, OE0, EN0, Y0,
    PAD1, A1, OE1, EN1, Y1,
    PAD2, A2, OE2, EN2, Y2,
    PAD3, A3, OE3, EN3, Y3
);
    inout PAD0, PAD1, PAD2, PAD3;
    input A0, A1, A2, A3;
    input OE0, OE1, OE2, OE3;
    input EN0, EN1, EN2, EN3;
    output Y0, Y1, Y2, Y3;

    // CHANNEL 0
    ku_txoe_8 driver0 (.A(A0), .OE(OE0), .PAD(PAD0));
    ku_rxen_1 receiver0 (.PAD(PAD0), .EN(EN0), .Y(Y0));
    ku_clamp_gg clamp0 (.PAD(PAD0));

    // CHANNEL 1
    ku_txoe_8 driver1 (.A(A1), .OE(OE1), .PAD(PAD1));
    ku_rxen_1 receiver1 (.PAD(PAD1), .EN(EN1), .Y(Y1));
    ku_clamp_gg clamp1 (.PAD(PAD1));

    // CHANNEL 2
    ku_txoe_8 driver2 (.A(A2), .OE(OE2), .PAD(PAD2));
    ku_rxen_1 receiver2 (.PAD(PAD2), .EN(EN2), .Y(Y2));
    ku_clamp_gg clamp2 (.PAD(PAD2));

    // CHANNEL 3
    ku_txoe_8 driver3 (.A(A3), .OE(OE3), .PAD(PAD3));
    ku_rxen_1 receiver3 (.PAD(PAD3), .EN(EN3), .Y(Y3));
    ku_clamp_gg clamp3 (.PAD(PAD3));
endmodule
