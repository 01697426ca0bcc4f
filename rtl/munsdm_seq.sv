// munsdm_seq: wake-up sequencer of the munsdm modulator.
//
// en high starts the bias reference and the clock generator at once (bias_en follows en
// combinationally, so power-up needs no clock edge and power-down none either). Only en's
// rise is synchronised, by two flops, before the count starts; bias_ok (asynchronous, from
// the reference) is synchronised likewise. The count runs while both are high, restarts while
// bias_ok is low, and saturates at VALID_AT: the integrator reset is held until then and
// valid rises with its release. en low clears every flop asynchronously.
//
// Timing at 2.56 MHz (T = 390.6 ns), bias_ok up within two clocks of en: en's rise is seen at
// the second edge, bias_ok's at the second or third, and the count reaches VALID_AT = 8 at
// edge 10 or 11: valid within 12 clocks (4.7 us) of en.
`timescale 1ns/1ps
module munsdm_seq #(
    parameter int VALID_AT = 8  // clocks of settled bias before valid (bias to 1 %, CMFB)
) (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    output logic bias_en,   // to bias and clkgen: on while en is high
    output logic int_rst,   // to resswitch: zero the resonator's differential charge
    output logic valid      // output bitstream is valid
);
    logic en_s1, en_s2;     // en's rise, synchronised
    logic ok_s1, ok_s2;     // bias_ok, synchronised
    logic [3:0] count;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_s1 <= 1'b0;
            en_s2 <= 1'b0;
            ok_s1 <= 1'b0;
            ok_s2 <= 1'b0;
        end else begin
            en_s1 <= 1'b1;
            en_s2 <= en_s1;
            ok_s1 <= bias_ok;
            ok_s2 <= ok_s1;
        end
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            count <= '0;
        else if (!(en_s2 && ok_s2))
            count <= '0;
        else if (count != VALID_AT[3:0])
            count <= count + 4'd1;
    end

    assign bias_en = en;
    assign valid   = (count == VALID_AT[3:0]);
    assign int_rst = !valid;
endmodule
