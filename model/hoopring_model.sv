// hoopring real-number loop model

`timescale 1ns/1ps

module hoopring_model;

    localparam int UNITS = 15;
    localparam int LEVELS = 16;
    localparam int LOSS_POINTS = 4;
    localparam real PI = 3.14159265358979;
    localparam real CLOCK_NS = 20.0;

    // Block parameters
    real g1, o1, g2;
    real loss_step [1:2][LOSS_POINTS];
    real loss_value [1:2][LOSS_POINTS];
    real unit_p [UNITS];
    real unit_n [UNITS];
    real threshold [1:UNITS];
    real oq;
    real e1_rms;

    // Run settings
    string parameter_path, codes_path, replay_path, states_path;
    int samples, sine_bin, seed;
    real dbfs, vin_fs;
    bit sine, dwa_on, noise_on;

    // Loop state in FS
    real u, v, x1, x2, y, e1;
    real x1_sampled, x2_sampled, u_sampled;
    int code;
    int n;
    bit sampled;

    logic clk, rst_n, dwa_en;
    logic [3:0] sar_d;
    logic p1, p2, p3, irst, dv;
    logic [14:0] sel;
    logic [3:0] dout;
    integer codes_file;
    integer replay_file, states_file;

    hoopring_ctrl ctrl (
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

    // Parameter file
    // Each line holds a name, a value and its unit, and a hash starts a comment.
    task automatic fail(input string message);
        $display("hoopring_model: error: %s", message);
        $fflush;
        $fatal(1, "hoopring_model: stopped");
    endtask

    function automatic string strip(input string text);
        int first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t"))
            first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                                 || text[last] == "\r"))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    string seen [$];

    // Index k of a name such as unit_p3, or -1
    function automatic int entry(input string name, input string prefix, input int first,
                                 input int last);
        for (int k = first; k <= last; k++)
            if (name == $sformatf("%s%0d", prefix, k))
                return k;
        return -1;
    endfunction

    task automatic store(input string name, input real value, input string unit, input int line);
        string expected;
        foreach (seen[i])
            if (seen[i] == name)
                fail($sformatf("%s:%0d: %s is given twice", parameter_path, line, name));
        expected = "FS";
        if (name == "g1") begin
            expected = "V/V";
            g1 = value;
        end else if (name == "g2") begin
            expected = "V/V";
            g2 = value;
        end else if (name == "o1") begin
            o1 = value;
        end else if (name == "oq") begin
            oq = value;
        end else if (name == "e1_rms") begin
            e1_rms = value;
        end else if (entry(name, "loss1_step", 0, LOSS_POINTS - 1) >= 0) begin
            loss_step[1][entry(name, "loss1_step", 0, LOSS_POINTS - 1)] = value;
        end else if (entry(name, "loss2_step", 0, LOSS_POINTS - 1) >= 0) begin
            loss_step[2][entry(name, "loss2_step", 0, LOSS_POINTS - 1)] = value;
        end else if (entry(name, "loss1_", 0, LOSS_POINTS - 1) >= 0) begin
            loss_value[1][entry(name, "loss1_", 0, LOSS_POINTS - 1)] = value;
        end else if (entry(name, "loss2_", 0, LOSS_POINTS - 1) >= 0) begin
            loss_value[2][entry(name, "loss2_", 0, LOSS_POINTS - 1)] = value;
        end else if (entry(name, "unit_p", 0, UNITS - 1) >= 0) begin
            expected = "fF";
            unit_p[entry(name, "unit_p", 0, UNITS - 1)] = value;
        end else if (entry(name, "unit_n", 0, UNITS - 1) >= 0) begin
            expected = "fF";
            unit_n[entry(name, "unit_n", 0, UNITS - 1)] = value;
        end else if (entry(name, "threshold", 1, UNITS) >= 0) begin
            threshold[entry(name, "threshold", 1, UNITS)] = value;
        end else begin
            fail($sformatf("%s:%0d: unknown parameter %s", parameter_path, line, name));
        end
        if (unit != expected)
            fail($sformatf("%s:%0d: %s is in %s, not %s", parameter_path, line, name, unit,
                           expected));
        seen.push_back(name);
    endtask

    task automatic read_parameters();
        integer file;
        int line, fields, count;
        string text, name, unit, extra;
        real value;

        file = $fopen(parameter_path, "r");
        if (file == 0)
            fail($sformatf("cannot open the parameter file %s", parameter_path));
        line = 0;
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0)
                break;
            line++;
            for (int i = 0; i < text.len(); i++)
                if (text[i] == "#") begin
                    if (i == 0)
                        text = "";
                    else
                        text = text.substr(0, i - 1);
                    break;
                end
            text = strip(text);
            if (text.len() == 0)
                continue;
            extra = "";
            fields = $sscanf(text, "%s %f %s %s", name, value, unit, extra);
            if (fields != 3)
                fail($sformatf("%s:%0d: expected 'name value unit', read '%s'", parameter_path,
                               line, text));
            if (value != value || value > 1.0e30 || value < -1.0e30)
                fail($sformatf("%s:%0d: %s is not a finite number", parameter_path, line, name));
            store(name, value, unit, line);
        end
        $fclose(file);

        // Check completeness and ranges
        count = 5 + 4 * LOSS_POINTS + 2 * UNITS + UNITS;
        if (seen.size() != count)
            fail($sformatf("%s holds %0d of the %0d parameters", parameter_path, seen.size(),
                           count));
        if (g1 <= 0.5 || g1 >= 2.0 || g2 <= 0.0 || g2 >= 2.0)
            fail($sformatf("gains out of range: g1 %f, g2 %f", g1, g2));
        if (e1_rms < 0.0)
            fail("e1_rms is negative");
        for (int k = 0; k < UNITS; k++)
            if (unit_p[k] <= 0.0 || unit_n[k] <= 0.0)
                fail($sformatf("unit %0d has no positive capacitance", k));
        for (int k = 2; k <= UNITS; k++)
            if (threshold[k] <= threshold[k - 1])
                fail($sformatf("threshold%0d does not rise above threshold%0d", k, k - 1));
        for (int b = 1; b <= 2; b++) begin
            for (int k = 1; k < LOSS_POINTS; k++)
                if (loss_step[b][k] <= loss_step[b][k - 1])
                    fail($sformatf("loss%0d_step%0d does not rise above loss%0d_step%0d", b, k,
                                   b, k - 1));
            if (loss_step[b][1] >= 0.0 || loss_step[b][2] <= 0.0)
                fail($sformatf("loss table %0d needs two negative and two positive steps", b));
        end
    endtask

    // Per-cycle loss against step size and sign
    // Each sign has its own line through its two points, so that the part which follows the
    // sign is kept. A zero step takes the mean of both lines.
    function automatic real loss(input int block, input real step);
        real slope_m, slope_p, zero_m, zero_p;
        slope_m = (loss_value[block][1] - loss_value[block][0])
                  / (loss_step[block][1] - loss_step[block][0]);
        slope_p = (loss_value[block][3] - loss_value[block][2])
                  / (loss_step[block][3] - loss_step[block][2]);
        zero_m = loss_value[block][1] - slope_m * loss_step[block][1];
        zero_p = loss_value[block][2] - slope_p * loss_step[block][2];
        if (step > 0.0)
            return zero_p + slope_p * step;
        if (step < 0.0)
            return zero_m + slope_m * step;
        return 0.5 * (zero_m + zero_p);
    endfunction

    // DAC level of the selected units
    function automatic real dac(input logic [14:0] selected);
        real picked_p, picked_n, all_p, all_n;
        picked_p = 0.0;
        picked_n = 0.0;
        all_p = 0.0;
        all_n = 0.0;
        for (int k = 0; k < UNITS; k++) begin
            all_p += unit_p[k];
            all_n += unit_n[k];
            if (selected[k]) begin
                picked_p += unit_p[k];
                picked_n += unit_n[k];
            end
        end
        return 0.5 * ((2.0 * picked_p - all_p) / all_p + (2.0 * picked_n - all_n) / all_n);
    endfunction

    function automatic int quantize(input real level);
        int count;
        count = 0;
        for (int k = 1; k <= UNITS; k++)
            if (level > threshold[k] + oq)
                count++;
        return count;
    endfunction

    // Draw seeded normal noise
    function automatic real normal();
        real first, second;
        first = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        second = (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    function automatic real input_at(input int index);
        if (sine)
            return $pow(10.0, dbfs / 20.0) * $sin(2.0 * PI * sine_bin * index / samples);
        return vin_fs;
    endfunction

    // Read settings
    initial begin
        if (!$value$plusargs("params=%s", parameter_path))
            fail("no +params=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            fail("no +codes=FILE");
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            fail("no +samples=N of at least 1");
        if (!$value$plusargs("seed=%d", seed))
            fail("no +seed=N");
        dwa_on = 1;
        noise_on = 1;
        begin
            int flag;
            if ($value$plusargs("dwa=%d", flag)) dwa_on = (flag != 0);
            if ($value$plusargs("noise=%d", flag)) noise_on = (flag != 0);
        end
        if ($value$plusargs("vin_fs=%f", vin_fs)) begin
            sine = 0;
            if (vin_fs < -1.0 || vin_fs > 1.0)
                fail($sformatf("vin_fs %f is outside +-1 FS", vin_fs));
        end else if ($value$plusargs("dbfs=%f", dbfs) && $value$plusargs("bin=%d", sine_bin)) begin
            sine = 1;
            if (dbfs > 0.0)
                fail($sformatf("a sine of %f dBFS clips", dbfs));
            if (sine_bin < 1 || 2 * sine_bin >= samples)
                fail($sformatf("bin %0d is not between 1 and samples/2", sine_bin));
        end else begin
            fail("give +vin_fs=X, or +dbfs=X with +bin=K");
        end

        read_parameters();
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            fail($sformatf("cannot write %s", codes_path));

        // Take the quantizer's codes from a file, for a replay of another loop's codes
        replay_file = 0;
        if ($value$plusargs("replay=%s", replay_path)) begin
            replay_file = $fopen(replay_path, "r");
            if (replay_file == 0)
                fail($sformatf("cannot open the replay file %s", replay_path));
        end

        // Write u, v, x1 and x2 of every cycle
        states_file = 0;
        if ($value$plusargs("states=%s", states_path)) begin
            states_file = $fopen(states_path, "w");
            if (states_file == 0)
                fail($sformatf("cannot write %s", states_path));
        end
    end

    // Next code of the replay file
    task automatic replayed(output int value);
        int fields;
        fields = $fscanf(replay_file, "%d", value);
        if (fields != 1)
            fail($sformatf("%s ends or holds a line that is not a code at sample %0d",
                           replay_path, n));
        if (value < 0 || value > UNITS)
            fail($sformatf("%s holds code %0d, outside 0..15", replay_path, value));
    endtask

    // Clock and reset
    initial begin
        clk = 0;
        rst_n = 0;
        dwa_en = 0;
        sar_d = 4'd0;
        #1;
        dwa_en = dwa_on;
        #(10 * CLOCK_NS) rst_n = 1;
    end

    always #(CLOCK_NS / 2) clk = ~clk;

    initial begin
        x1 = 0.0;
        x2 = 0.0;
        n = 0;
        sampled = 0;
    end

    // Sample u, x1 and x2 in phase 1
    always @(posedge p1) begin
        u_sampled = input_at(n);
        x1_sampled = x1;
        x2_sampled = x2;
        sampled = 1;
    end

    // Convert in phase 2, before the controller captures the code at slot 3
    always @(posedge p2) begin
        if (sampled && rst_n) begin
            y = (u_sampled + 2.0 * x1_sampled + x2_sampled) / 4.0;
            if (replay_file != 0)
                replayed(code);
            else
                code = quantize(y);
            sar_d = code[3:0];
            $fdisplay(codes_file, "%0d", code);
        end
    end

    // Integrate in phase 3
    // sel is registered on the edge that raises p3, so it is read 1 ns later.
    always @(posedge p3) begin
        if (sampled && rst_n) begin
            #1;
            v = dac(sel);
            e1 = noise_on ? e1_rms * normal() : 0.0;
            x1 = x1_sampled + g1 * (u_sampled - v + o1)
                 - loss(1, u_sampled - v) + e1;
            x2 = x2_sampled + g2 * x1_sampled - loss(2, x1_sampled);
            if (states_file != 0)
                $fdisplay(states_file, "%0d %0d %.9e %.9e %.9e %.9e", n, code, u_sampled, v, x1,
                          x2);
            sampled = 0;
            n++;
            if (n == samples) begin
                if (states_file != 0)
                    $fclose(states_file);
                $fclose(codes_file);
                $finish;
            end
        end
    end

endmodule
