`timescale 1ns/1ps
// The control logic's gate netlist (build/ctrl_gates.v, the cells that the
// converter benches run as transistors) with one scalar port a bit, for the
// d_cosim instance of the comp_cal bench. Inputs and outputs are listed in the
// order that the bench's instance gives them. S and PRE drive nothing there.
module ctrl_cosim (
    input  CLK,
    input  EN,
    input  PG,
    input  DEC,
    input  MODE13,
    output CAL,
    output T0,
    output T1,
    output T2,
    output T3,
    output T4,
    output T5,
    output READY
);
    wire [5:0] T;
    wire [3:0] S;
    wire       PRE;

    ctrl_gates gates (
        .CLK(CLK), .EN(EN), .PG(PG), .DEC(DEC), .MODE13(MODE13),
        .CAL(CAL), .T(T), .S(S), .PRE(PRE), .READY(READY)
    );

    assign {T5, T4, T3, T2, T1, T0} = T;
endmodule
