`timescale 1ns/1ps

module pg_test_ctrl #(
    parameter logic [4:0] KEY = 5'b10110
) (
    input  logic tck,
    input  logic tdi,
    input  logic tld,
    input  logic trst_n,
    input  logic porn,
    output logic tm_ptat,
    output logic tm_ref,
    output logic rst
);

    localparam logic [2:0] MODE_NORMAL = 3'b000;
    localparam logic [2:0] MODE_PTAT   = 3'b001;
    localparam logic [2:0] MODE_REF    = 3'b010;
    localparam logic [2:0] MODE_HOLD   = 3'b011;

    // reset asserts at once and releases on the second tck edge
    logic       reset_n_raw;
    logic       reset_n;
    logic [1:0] reset_sync;

    assign reset_n_raw = trst_n & porn;
    assign reset_n     = reset_sync[1];

    always_ff @(posedge tck or negedge reset_n_raw) begin
        if (!reset_n_raw) reset_sync <= 2'b00;
        else              reset_sync <= {reset_sync[0], 1'b1};
    end

    // no reset here: a held shift register would drop the first bits after a reset
    logic [7:0] shift;

    always_ff @(posedge tck) begin
        if (!tld) shift <= {shift[6:0], tdi};
    end

    // shifts since the last reset or tld edge, so a tld alone never reloads an old word
    logic [3:0] shifts;

    always_ff @(posedge tck or negedge reset_n_raw) begin
        if (!reset_n_raw)    shifts <= 4'd0;
        else if (tld)        shifts <= 4'd0;
        else if (!shifts[3]) shifts <= shifts + 4'd1;
    end

    logic       word_ok;
    logic       key_ok;
    logic       mode_ok;
    logic [2:0] mode;

    assign word_ok = shifts[3];
    assign key_ok  = shift[7:3] == KEY;
    assign mode    = shift[2:0];
    assign mode_ok = mode[2] == 1'b0;

    always_ff @(posedge tck or negedge reset_n) begin
        if (!reset_n) begin
            tm_ptat <= 1'b0;
            tm_ref  <= 1'b0;
            rst     <= 1'b0;
        end else if (tld && word_ok && key_ok && mode_ok) begin
            tm_ptat <= mode == MODE_PTAT;
            tm_ref  <= mode == MODE_REF || mode == MODE_HOLD;
            rst     <= mode == MODE_HOLD;
        end
    end

endmodule
