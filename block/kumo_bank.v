// Seven pad channels, each a driver, a receiver and a clamp on one block pad; channel 6 is a spare.
module kumo_bank (
    PAD0, A0, OEB0, EN0, Y0,
    PAD1, A1, OE1, EN1, Y1,
    PAD2, A2, OE2, EN2, Y2,
    PAD3, A3, OE3, EN3, Y3,
    PAD4, A4, OE4, EN4, Y4,
    PAD5, A5, OE5, EN5, Y5,
    PAD6, Y6
);
    inout PAD0, PAD1, PAD2, PAD3, PAD4, PAD5, PAD6;
    input A0, A1, A2, A3, A4, A5;
    input OEB0, OE1, OE2, OE3, OE4, OE5;
    input EN0, EN1, EN2, EN3, EN4, EN5;
    output Y0, Y1, Y2, Y3, Y4, Y5, Y6;
    wire oe0, high6, low6;

    // CHANNEL 0: its output enable comes in active low
    ku_inv_4 enable0 (.A(OEB0), .Y(oe0));
    ku_txoe_8 driver0 (.A(A0), .OE(oe0), .PAD(PAD0));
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

    // CHANNEL 4
    ku_txoe_4 driver4 (.A(A4), .OE(OE4), .PAD(PAD4));
    ku_rxen_1 receiver4 (.PAD(PAD4), .EN(EN4), .Y(Y4));
    ku_clamp_gg clamp4 (.PAD(PAD4));

    // CHANNEL 5
    ku_txoe_16 driver5 (.A(A5), .OE(OE5), .PAD(PAD5));
    ku_rxen_2 receiver5 (.PAD(PAD5), .EN(EN5), .Y(Y5));
    ku_clamp_gg clamp5 (.PAD(PAD5));

    // CHANNEL 6: a spare pad, its driver held off and its receiver on by the tie cell
    ku_tiehl tie6 (.HI(high6), .LO(low6));
    ku_txoe_4 driver6 (.A(low6), .OE(low6), .PAD(PAD6));
    ku_rxen_1 receiver6 (.PAD(PAD6), .EN(high6), .Y(Y6));
    ku_clamp_gg clamp6 (.PAD(PAD6));
endmodule
