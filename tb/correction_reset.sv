// Reset test of the correction logic, whose outputs must be known from the assertion of rst_n on.
`timescale 1ns / 1ps

module correction_reset;

    localparam real PERIOD = 66.667;

    logic        dclk = 1'bx;
    logic        rst_n = 1'bx;
    logic [14:0] raw = 'x;
    logic [7:0]  dout;
    logic        valid;

    correction dut (.dclk(dclk), .rst_n(rst_n), .raw(raw), .dout(dout), .valid(valid));

    // UNKNOWN OUTPUT COUNT
    // Sampled 2 ns after both dclk edges, from the assertion of rst_n to the end of the run. The 2 ns leave
    // room for the registers' clock-to-output delay in a gate-level run.
    int  unknown_outputs = 0;
    int  edges = 0;
    bit  checking = 0;

    task automatic check_outputs(string when);
        for (int i = 0; i < 8; i++) begin
            if ($isunknown(dout[i])) begin
                unknown_outputs++;
                $display("unknown dout[%0d] %s at %.3f ns", i, when, $realtime);
            end
        end
        if ($isunknown(valid)) begin
            unknown_outputs++;
            $display("unknown valid %s at %.3f ns", when, $realtime);
        end
    endtask

    always @(dclk) begin
        if (checking) begin
            edges++;
            #2 check_outputs("after a dclk edge");
        end
    end

    // STIMULUS
    int seed = 7;

    initial begin
        #10;
        rst_n = 1'b0;
        #2;
        checking = 1;
        check_outputs("after reset asserts");

        // Clock running, stage bits unknown
        #8;
        repeat (4) begin
            dclk = 1'b1;
            #(PERIOD / 2);
            dclk = 1'b0;
            #(PERIOD / 2);
        end

        // Stage bits toggling between the edges
        repeat (4) begin
            dclk = 1'b1;
            #(PERIOD / 4);
            raw = $random(seed);
            #(PERIOD / 4);
            dclk = 1'b0;
            #(PERIOD / 4);
            raw = $random(seed);
            #(PERIOD / 4);
        end

        // Release a quarter period after a rising edge, then run past the fill
        dclk = 1'b1;
        #(PERIOD / 4);
        rst_n = 1'b1;
        #(PERIOD / 4);
        dclk = 1'b0;
        #(PERIOD / 2);
        repeat (12) begin
            dclk = 1'b1;
            #(PERIOD / 4);
            raw = $random(seed);
            #(PERIOD / 4);
            dclk = 1'b0;
            #(PERIOD / 4);
            raw = $random(seed);
            #(PERIOD / 4);
        end
        $display("dclk edges checked: %0d", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
