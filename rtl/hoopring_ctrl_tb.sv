// hoopring controller testbench

`timescale 1ns/1ps

module hoopring_ctrl_tb;

    localparam int UNITS = 15;
    localparam int CODES = 16;
    localparam int SLOTS = 5;
    localparam int CAPTURE_SLOT = 3;
    localparam int HALF_PERIOD = 10;
    // The first phase 1 follows the third rising edge after reset release (two synchroniser stages).
    localparam int RELEASE_EDGES = 3;
    localparam int RANDOM_SAMPLES = 400;
    localparam int MAX_CYCLES = 20000;
    localparam int REPORTED = 20;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        dwa_en = 1'b1;
    logic [3:0]  sar_d = 4'bxxxx;
    logic        p1, p2, p3, irst, dv;
    logic [14:0] sel;
    logic [3:0]  dout;

    hoopring_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .dwa_en (dwa_en),
        .sar_d  (sar_d),
        .p1     (p1),
        .p2     (p2),
        .p3     (p3),
        .irst   (irst),
        .sel    (sel),
        .dout   (dout),
        .dv     (dv)
    );

    always #HALF_PERIOD clk = ~clk;

    // Reference model state
    bit          known = 1'b0;
    bit          running = 1'b0;
    int          wait_edges = 0;
    int          slot = 0;
    int          pointer = 0;
    logic [14:0] expect_sel = '0;
    logic [3:0]  expect_dout = '0;

    int failures = 0;
    int unknown_after_reset = 0;
    int samples = 0;
    int cycles = 0;
    bit dwa_covered [UNITS][CODES];
    bit thermometer_covered [CODES];
    bit unknown_covered = 1'b0;

    // Units k from a first unit, wrapping after the last
    function automatic logic [14:0] units_from(int first, int count);
        logic [14:0] units;
        units = '0;
        for (int n = 0; n < count; n++)
            units[(first + n) % UNITS] = 1'b1;
        return units;
    endfunction

    // A SAR bit that is not a clean 1 reads as 0
    function automatic int code_read(logic [3:0] d);
        int value;
        value = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (d[bit_index] === 1'b1)
                value += 1 << bit_index;
        return value;
    endfunction

    // Advance the model at each rising edge
    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES)
            $fatal(1, "ctrl_tb: stimulus did not finish within %0d cycles", MAX_CYCLES);
        if (rst_n === 1'b1) begin
            if (running) begin
                slot = (slot + 1) % SLOTS;
                if (slot == CAPTURE_SLOT)
                    capture_model();
            end else if (wait_edges > 0) begin
                wait_edges--;
                if (wait_edges == 0) begin
                    running = 1'b1;
                    slot = 0;
                end
            end
        end
    end

    task automatic capture_model;
        int code;
        code = code_read(sar_d);
        samples++;
        if ($isunknown(sar_d))
            unknown_covered = 1'b1;
        else if (dwa_en === 1'b1)
            dwa_covered[pointer][code] = 1'b1;
        else
            thermometer_covered[code] = 1'b1;
        expect_dout = 4'(code);
        if (dwa_en === 1'b1) begin
            expect_sel = units_from(pointer, code);
            pointer = (pointer + code) % UNITS;
        end else begin
            expect_sel = units_from(0, code);
            pointer = 0;
        end
    endtask

    // Reset the model with the pin, asynchronously
    always @(negedge rst_n) begin
        known = 1'b1;
        running = 1'b0;
        wait_edges = 0;
        pointer = 0;
        expect_sel = '0;
        expect_dout = '0;
    end

    always @(posedge rst_n)
        wait_edges = RELEASE_EDGES;

    // Compare every output with the model
    task automatic check(string where);
        logic [24:0] actual;
        logic [24:0] expected;
        int unknown_bits;
        if (!known)
            return;
        actual = {p1, p2, p3, irst, sel, dout, dv};
        if (running)
            expected = {slot == 0, slot == 1 || slot == 2, slot >= CAPTURE_SLOT, 1'b0,
                        expect_sel, expect_dout, slot == CAPTURE_SLOT};
        else
            expected = {1'b0, 1'b1, 1'b0, 1'b1, expect_sel, expect_dout, 1'b0};
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 25; bit_index++)
            if (actual[bit_index] === 1'bx || actual[bit_index] === 1'bz)
                unknown_bits++;
        unknown_after_reset += unknown_bits;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORTED)
                $display("ctrl_tb: mismatch at %0t ns (%s): p1 p2 p3 irst sel dout dv = %b %b %b %b %b %b %b, expected %b %b %b %b %b %b %b",
                         $time, where, actual[24], actual[23], actual[22], actual[21],
                         actual[20:6], actual[5:2], actual[0], expected[24], expected[23],
                         expected[22], expected[21], expected[20:6], expected[5:2], expected[0]);
        end
    endtask

    always @(posedge clk) begin
        #2;
        check(running ? "running" : "in reset");
    end

    // Present a code to the capture edge
    // The code is driven from the middle of slot 2 only, so that a capture at any other edge
    // reads another value.
    task automatic present(logic [3:0] code, logic enable);
        do
            @(negedge clk);
        while (!(running && slot == CAPTURE_SLOT - 1));
        sar_d = code;
        dwa_en = enable;
        @(negedge clk);
        sar_d = 4'(code_read(code) + 7);
    endtask

    // Hold the controller in reset from a point in the given slot
    task automatic reset_in_slot(int reset_slot, int offset_ns);
        do begin
            @(posedge clk);
            #1;
        end while (!(running && slot == reset_slot));
        #(offset_ns - 1);
        rst_n = 1'b0;
        #1;
        check("just after reset");
        repeat (2)
            @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic move_pointer(int target);
        present(4'((target - pointer + UNITS) % UNITS), 1'b1);
    endtask

    int seed = 17;
    int random_code;

    initial begin
        // Reset test: unknown state and unknown SAR bits
        $display("ctrl_tb: reset from an unknown state with x on sar_d");
        #33;
        rst_n = 1'b0;
        #1;
        check("just after the first reset");
        repeat (3)
            @(negedge clk);
        rst_n = 1'b1;
        present(4'bxxxx, 1'b1);
        present(4'bzzzz, 1'b1);
        present(4'b1x0z, 1'b1);
        present(4'bz1x1, 1'b1);

        // Every code from every pointer
        $display("ctrl_tb: every code from every pointer, DWA on");
        for (int start = 0; start < UNITS; start++)
            for (int code = 0; code < CODES; code++) begin
                move_pointer(start);
                present(4'(code), 1'b1);
            end

        // Thermometer codes, entered with the pointer away from 0
        $display("ctrl_tb: every code with DWA off, then on again");
        move_pointer(9);
        for (int code = 0; code < CODES; code++)
            present(4'(code), 1'b0);
        present(4'd6, 1'b1);
        present(4'd15, 1'b1);
        move_pointer(11);
        present(4'd15, 1'b0);
        present(4'd4, 1'b1);

        // Unknown SAR bits with the pointer away from 0
        $display("ctrl_tb: x and z on sar_d with DWA on and off");
        move_pointer(7);
        present(4'bxxxx, 1'b1);
        present(4'd15, 1'b1);
        present(4'bzzzz, 1'b1);
        present(4'b0x1z, 1'b1);
        present(4'd13, 1'b1);
        present(4'bx1z1, 1'b0);
        present(4'bzzzz, 1'b0);
        present(4'd5, 1'b1);

        // Reset in the middle of every slot
        $display("ctrl_tb: reset asserted in the middle of each slot");
        for (int reset_slot = 0; reset_slot < SLOTS; reset_slot++) begin
            move_pointer(3 + reset_slot);
            present(4'd9, 1'b1);
            reset_in_slot(reset_slot, 7);
            present(4'd15, 1'b1);
            present(4'd2, 1'b1);
        end
        move_pointer(12);
        reset_in_slot(CAPTURE_SLOT, 13);
        present(4'd10, 1'b1);

        // Random codes with DWA toggled now and then
        $display("ctrl_tb: %0d random codes", RANDOM_SAMPLES);
        for (int count = 0; count < RANDOM_SAMPLES; count++) begin
            random_code = $random(seed);
            present(random_code[3:0], random_code[8:4] != 5'd0);
        end
        repeat (SLOTS)
            @(posedge clk);
        #3;

        // Report cases that the stimulus did not reach
        for (int start = 0; start < UNITS; start++)
            for (int code = 0; code < CODES; code++)
                if (!dwa_covered[start][code]) begin
                    failures++;
                    $display("ctrl_tb: code %0d from pointer %0d was never presented", code, start);
                end
        for (int code = 0; code < CODES; code++)
            if (!thermometer_covered[code]) begin
                failures++;
                $display("ctrl_tb: code %0d with DWA off was never presented", code);
            end
        if (!unknown_covered) begin
            failures++;
            $display("ctrl_tb: no unknown code was presented");
        end

        $display("ctrl_tb: %0d samples in %0d cycles", samples, cycles);
        $display("failures = %0d", failures);
        $display("unknown_after_reset = %0d", unknown_after_reset);
        $finish;
    end

endmodule
