`timescale 1ns/1ps

// d_cosim passes one input and one output vector, most significant bit first
module pg_test_ctrl_cosim (
    input  logic [4:0] pins,
    output logic [2:0] modes
);

    // d_cosim hands the module zeros at time zero, before the bridges deliver the pin levels, and that
    // zero on trst_n would reset the controller by itself. The pins read unknown for the first 10 ns
    // instead, so that only porn can reset it.
    // d_cosim also reports an output only when it changes, so a controller that was never reset would
    // show as low. The outputs are held low until 20 ns and then follow the controller, unknowns included.
    logic       pins_on = 1'b0;
    logic       modes_on = 1'b0;
    logic [4:0] pins_read;
    logic [2:0] ctrl_modes;

    initial begin
        #10 pins_on = 1'b1;
        #10 modes_on = 1'b1;
    end

    assign pins_read = pins_on ? pins : 5'bx;
    assign modes     = modes_on ? ctrl_modes : 3'b000;

    pg_test_ctrl ctrl (
        .tck     (pins_read[4]),
        .tdi     (pins_read[3]),
        .tld     (pins_read[2]),
        .trst_n  (pins_read[1]),
        .porn    (pins_read[0]),
        .tm_ptat (ctrl_modes[2]),
        .tm_ref  (ctrl_modes[1]),
        .rst     (ctrl_modes[0])
    );

endmodule
