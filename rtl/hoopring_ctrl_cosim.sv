// hoopring controller, co-simulation wrapper

`timescale 1ns/1ps

module hoopring_ctrl_cosim (
    input  logic [6:0]  inputs,
    output logic [23:0] outputs
);

    logic [14:0] sel;

    hoopring_ctrl ctrl (
        .clk    (inputs[6]),
        .rst_n  (inputs[5]),
        .dwa_en (inputs[4]),
        .sar_d  (inputs[3:0]),
        .p1     (outputs[23]),
        .p2     (outputs[22]),
        .p3     (outputs[21]),
        .irst   (outputs[20]),
        .sel    (sel),
        .dout   (outputs[4:1]),
        .dv     (outputs[0])
    );

    // Put sel0 first, because ngspice fills a vector from its most significant bit
    for (genvar i = 0; i < 15; i++)
        assign outputs[19 - i] = sel[i];

    // Report progress every eight samples
    // The flush is needed because ngspice's log is a file, which the simulator buffers.
    int samples = 0;

    always @(posedge outputs[0]) begin
        samples = samples + 1;
        if (samples % 8 == 0) begin
            $display("hoopring_ctrl: sample %0d at %0d ns", samples, $time);
            $fflush;
        end
    end

endmodule
