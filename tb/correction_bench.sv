// Self-checking testbench of the correction logic around the real-number pipeline model.
`timescale 1ns / 1ps

module correction_bench;

    localparam real PERIOD = 66.667;
    localparam real LSB = 1.6 / 256;
    localparam int  LATENCY = 5;
    localparam int  DEPTH = 64;                          // samples kept for the checker
    localparam logic [14:0] EVEN_BITS = 15'b001100110011000;

    logic        dclk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [14:0] model_raw;
    logic [14:0] raw;
    logic [7:0]  dout;
    logic        valid;

    pipeline converter (.dclk(dclk), .vin(vin), .raw(model_raw));
    correction dut (.dclk(dclk), .rst_n(rst_n), .raw(raw), .dout(dout), .valid(valid));

    initial forever #(PERIOD / 2) dclk = ~dclk;

    // IDEAL CODE
    // With stage gains of 2 the stage codes and the flash count add up to 160 vin - 2.5 r6 + 126 + F, where
    // r6 is the residue at the flash and F its count. While every residue stays within +-Vref, which holds
    // for any threshold within +-Vref/4 of nominal, F - 2.5 r6 lies between 1 and 2, so the code is the
    // number of transitions (k - 128) LSB, k = 1 to 255, that lie below vin. The comparators fire above
    // their threshold only, so an input right at a transition reads the lower code.
    function automatic int ideal_code(real v);
        int code;
        code = $rtoi($ceil(v / LSB)) + 127;
        return (code < 0) ? 0 : ((code > 255) ? 255 : code);
    endfunction

    // DECISION WINDOWS
    // With blanking on, each stage's bits read unknown from a quarter period before the edge after which
    // they change until they have changed, as a comparator that is still deciding would leave them. Only
    // a register clocked on the proper edge then takes a known bit.
    bit   blanking = 0;
    logic odd_blank = 1'b0;
    logic even_blank = 1'b0;

    always @* begin
        for (int i = 0; i < 15; i++) begin
            raw[i] = (EVEN_BITS[i] ? even_blank : odd_blank) ? 1'bx : model_raw[i];
        end
    end

    always @(posedge dclk) begin
        #1.5 even_blank = 1'b0;
        #(PERIOD / 4 - 1.5) odd_blank = blanking;
    end

    always @(negedge dclk) begin
        #1.5 odd_blank = 1'b0;
        #(PERIOD / 4 - 1.5) even_blank = blanking;
    end

    // SAMPLE RECORD
    int    edges = 0;                                     // rising edges so far
    int    sample_edge [0:DEPTH-1];
    real   sample_vin [0:DEPTH-1];
    int    sample_code [0:DEPTH-1];
    string sample_test [0:DEPTH-1];

    initial for (int i = 0; i < DEPTH; i++) sample_edge[i] = -1;

    // Puts v on the input for the next rising edge, which samples it.
    task automatic convert(real v, string test);
        int slot;
        @(negedge dclk);
        vin = v;
        slot = (edges + 1) % DEPTH;
        sample_edge[slot] = edges + 1;
        sample_vin[slot] = v;
        sample_code[slot] = ideal_code(v);
        sample_test[slot] = test;
    endtask

    // CHECKER
    // Valid must be low while rst_n is low and after the first LATENCY - 1 rising edges after its release,
    // then high. A valid code at rising edge q is that of the sample taken at edge q - LATENCY.
    int failures = 0;
    int codes_checked = 0;
    int edges_since_release = 0;

    task automatic fail(string test, string message);
        failures++;
        $display("FAIL %s, edge %0d: %s", test, edges, message);
    endtask

    always @(posedge dclk) begin
        int    slot;
        bit    expect_valid;
        string test;
        edges++;
        edges_since_release = rst_n ? edges_since_release + 1 : 0;
        #2;
        expect_valid = rst_n && edges_since_release >= LATENCY;
        if (valid !== expect_valid) begin
            fail("fill", $sformatf("valid %b, expected %b, %0d edges after the release", valid, expect_valid,
                                   edges_since_release));
        end else if (expect_valid) begin
            slot = (edges - LATENCY) % DEPTH;
            test = sample_test[slot];
            if (edges_since_release == LATENCY) test = "fill";
            codes_checked++;
            if (sample_edge[slot] != edges - LATENCY) begin
                fail("bench", "no input recorded for the sample");
            end else if (dout !== sample_code[slot][7:0]) begin
                fail(test, $sformatf("vin %.6f V, code %0d, expected %0d", sample_vin[slot], dout,
                                     sample_code[slot]));
            end
        end
    end

    // STIMULUS HELPERS
    int  seed = 11;
    real high_error [1:6];
    real low_error [1:6];

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($itor($random(seed) & 32'h7fffffff) / 2147483648.0);
    endfunction

    // A random input, kept off the transitions, where the model's rounding could pick either code.
    function automatic real random_input(real low, real high);
        real v;
        v = uniform(low, high);
        if ($abs(v / LSB - $floor(v / LSB + 0.5)) < 1e-6) v = v + LSB / 2;
        return v;
    endfunction

    function automatic real extreme_error();
        return ($random(seed) & 1) ? 0.19 : -0.19;
    endfunction

    task automatic apply_thresholds();
        for (int k = 1; k <= 6; k++) begin
            converter.threshold_high[k] = 0.2 + high_error[k];
            converter.threshold_low[k] = -0.2 + low_error[k];
        end
    endtask

    task automatic set_errors(real high, real low);
        for (int k = 1; k <= 6; k++) begin
            high_error[k] = high;
            low_error[k] = low;
        end
        apply_thresholds();
    endtask

    // Inputs beyond the 1.6 V differential full scale and in its top and bottom codes
    function automatic real over_range_level(int i);
        case (i)
            0: return 0.79;
            1: return 0.795;
            2: return 0.8;
            3: return 0.81;
            4: return 0.9;
            5: return 1.2;
            6: return 1.6;
            default: return 3.0;
        endcase
    endfunction

    // Asserts rst_n for three rising edges and releases it at the same phase after a rising edge.
    task automatic restart(real phase);
        @(posedge dclk);
        #(phase * PERIOD) rst_n = 1'b0;
        repeat (3) @(posedge dclk);
        #(phase * PERIOD) rst_n = 1'b1;
    endtask

    // TESTS
    initial begin
        set_errors(0.0, 0.0);

        // Fill and valid after the first release
        fork
            restart(0.25);
            repeat (12) convert(random_input(-0.8, 0.8), "fill");
        join

        // Ideal thresholds, four inputs in every code
        for (int k = 0; k < 256; k++) begin
            for (int j = 0; j < 4; j++) convert((k - 128 + (j + 0.5) / 4.0) * LSB, "thresholds");
        end

        // Thresholds at the extremes of the redundancy
        for (int pattern = 0; pattern < 14; pattern++) begin
            for (int k = 1; k <= 6; k++) begin
                case (pattern)
                    0: begin high_error[k] = 0.19;  low_error[k] = -0.19; end
                    1: begin high_error[k] = -0.19; low_error[k] = 0.19;  end
                    2: begin high_error[k] = 0.19;  low_error[k] = 0.19;  end
                    3: begin high_error[k] = -0.19; low_error[k] = -0.19; end
                    4: begin high_error[k] = (k % 2) ? 0.19 : -0.19; low_error[k] = -high_error[k]; end
                    5: begin high_error[k] = (k % 2) ? -0.19 : 0.19; low_error[k] = high_error[k]; end
                    default: begin high_error[k] = extreme_error(); low_error[k] = extreme_error(); end
                endcase
            end
            apply_thresholds();
            repeat (128) convert(random_input(-0.8, 0.8), "thresholds");
        end

        // Random thresholds within the redundancy
        repeat (16) begin
            for (int k = 1; k <= 6; k++) begin
                high_error[k] = uniform(-0.19, 0.19);
                low_error[k] = uniform(-0.19, 0.19);
            end
            apply_thresholds();
            repeat (64) convert(random_input(-0.8, 0.8), "thresholds");
        end

        // Over range, alternating sides so that a wrapped sum shows
        for (int pattern = 0; pattern < 3; pattern++) begin
            case (pattern)
                0: set_errors(0.0, 0.0);
                1: set_errors(0.19, -0.19);
                2: set_errors(-0.19, 0.19);
            endcase
            for (int i = 0; i < 8; i++) begin
                real level;
                level = over_range_level(i);
                convert(level, "over_range");
                convert(-level, "over_range");
            end
        end

        // Capture edges: bits unknown outside their window, input alternating in sign so that most stages toggle
        set_errors(0.0, 0.0);
        blanking = 1;
        repeat (128) convert(random_input(-0.8, 0.8), "edges");
        for (int pattern = 0; pattern < 4; pattern++) begin
            if (pattern > 0) begin
                for (int k = 1; k <= 6; k++) begin
                    high_error[k] = uniform(-0.19, 0.19);
                    low_error[k] = uniform(-0.19, 0.19);
                end
                apply_thresholds();
            end
            for (int i = 0; i < 32; i++) begin
                real level;
                level = random_input(0.0, 0.8);
                convert(level, "edges");
                convert(-level, "edges");
            end
        end
        blanking = 0;

        // Fill and valid after a reset during conversion, released late in the period
        set_errors(0.0, 0.0);
        fork
            restart(0.75);
            repeat (12) convert(random_input(-0.8, 0.8), "fill");
        join

        // Last samples out
        repeat (LATENCY + 1) @(posedge dclk);
        #3;
        $display("%0d codes checked over %0d rising edges", codes_checked, edges);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
