// hoopring controller

`timescale 1ns/1ps

module hoopring_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dwa_en,
    input  logic [3:0]  sar_d,
    output logic        p1,
    output logic        p2,
    output logic        p3,
    output logic        irst,
    output logic [14:0] sel,
    output logic [3:0]  dout,
    output logic        dv
);

    localparam int UNITS = 15;
    localparam logic [2:0] LAST_SLOT = 3'd4;
    localparam logic [2:0] CAPTURE_SLOT = 3'd3;

    logic [1:0]  reset_sync;
    logic        run_n;
    logic [2:0]  slot;
    logic [2:0]  slot_next;
    logic [3:0]  code;
    logic [3:0]  pointer;
    logic [4:0]  pointer_sum;
    logic [14:0] thermometer;
    logic [14:0] rotated;
    logic        capture;

    // Synchronise reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // Advance slot
    assign slot_next = (slot == LAST_SLOT) ? 3'd0 : slot + 3'd1;
    assign capture = (slot_next == CAPTURE_SLOT);

    // An unknown SAR bit reads as 0 so that the pointer never turns unknown in simulation.
    always_comb
        for (int i = 0; i < 4; i++)
            if (sar_d[i])
                code[i] = 1'b1;
            else
                code[i] = 1'b0;

    // Select k units from the pointer
    always_comb begin
        for (int i = 0; i < UNITS; i++)
            thermometer[i] = (i < code);
        rotated = 15'((thermometer << pointer) | (thermometer >> (UNITS - pointer)));
        pointer_sum = pointer + code;
    end

    // Sequence phase requests
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            slot <= LAST_SLOT;
            p1   <= 1'b0;
            p2   <= 1'b1;
            p3   <= 1'b0;
            irst <= 1'b1;
        end else begin
            slot <= slot_next;
            p1   <= (slot_next == 3'd0);
            p2   <= (slot_next == 3'd1) || (slot_next == 3'd2);
            p3   <= (slot_next >= CAPTURE_SLOT);
            irst <= 1'b0;
        end

    // Capture code and rotate DAC units
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            sel     <= '0;
            dout    <= '0;
            dv      <= 1'b0;
            pointer <= '0;
        end else begin
            dv <= capture;
            if (capture) begin
                dout <= code;
                if (dwa_en) begin
                    sel     <= rotated;
                    pointer <= (pointer_sum >= 5'(UNITS)) ? 4'(pointer_sum - 5'(UNITS)) : pointer_sum[3:0];
                end else begin
                    sel     <= thermometer;
                    pointer <= '0;
                end
            end
        end

endmodule
