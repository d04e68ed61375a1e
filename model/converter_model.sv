// Real-number model of the whole converter: the sampled sine, the pipeline and the correction logic.
`timescale 1ns / 1ps

module converter_model;

    // RECORD
    real   period = 1.0 / 15.0e6;
    real   clock_start = 20.0e-9;    // first rising edge of the bench clock, s
    real   frequency, amplitude;     // differential peak, V
    real   phase = 0.5235987755982988;   // the converter bench starts its sine at 30 degrees
    int    first = 0;                // number of the first recorded sample
    int    points = 64;
    int    noise = 0;
    int    seed = 1;
    string parameter_file, code_file;

    // SAMPLING INSTANT
    real sample_time = 0.0;
    real track_delay [1:3];          // at -0.6, 0 and +0.6 V

    function automatic real delay_at(real v);
        real low, mid, high;
        low = track_delay[1];
        mid = track_delay[2];
        high = track_delay[3];
        return mid + (high - low) / 1.2 * v + (high + low - 2.0 * mid) / 0.72 * v * v;
    endfunction

    function automatic real input_at(int n);
        real instant, v;
        instant = clock_start + n * period + sample_time;
        v = amplitude * $sin(6.283185307179586 * frequency * instant + phase);
        return amplitude * $sin(6.283185307179586 * frequency * (instant - delay_at(v)) + phase);
    endfunction

    task automatic read_sampling(input string path);
        int fd;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot open", path);
        while ($fgets(line, fd) != 0) begin
            if ($sscanf(line, "%s %f", name, value) != 2) continue;
            if (name == "sample_time_s") sample_time = value;
            else if (name == "track_delay_low_s") track_delay[1] = value;
            else if (name == "track_delay_mid_s") track_delay[2] = value;
            else if (name == "track_delay_high_s") track_delay[3] = value;
        end
        $fclose(fd);
    endtask

    // CONVERTER
    logic        dclk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [14:0] raw;
    logic [7:0]  dout;
    logic        valid;

    pipeline u_pipeline (.dclk(dclk), .vin(vin), .raw(raw));
    correction u_correction (.dclk(dclk), .rst_n(rst_n), .raw(raw), .dout(dout), .valid(valid));

    always #50 dclk = ~dclk;

    // RUN
    localparam int LATENCY = 5;
    int fd, edges, written;

    initial begin
        track_delay[1] = 0.0;
        track_delay[2] = 0.0;
        track_delay[3] = 0.0;
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "+params=FILE is required");
        if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "+codes=FILE is required");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "+frequency=HZ is required");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "+amplitude=V is required");
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("clock_start=%f", clock_start));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("seed=%d", seed));
        u_pipeline.load_parameters(parameter_file);
        read_sampling(parameter_file);
        u_pipeline.noise_on = (noise != 0);
        u_pipeline.seed = seed;
        fd = $fopen(code_file, "w");
        if (fd == 0) $fatal(1, "%s: cannot open", code_file);
        vin = input_at(first);
        #120 rst_n = 1'b1;
    end

    // Sample first + e is taken at rising edge e, so the code that rising edge e puts out is sample
    // first + e - LATENCY.
    always @(posedge dclk) begin
        #10;
        if (edges >= LATENCY) begin
            if (!valid) $fatal(1, "valid is low at edge %0d", edges);
            $fdisplay(fd, "%0d", dout);
            written++;
        end
        edges++;
        vin = input_at(first + edges);
        if (written == points) begin
            $fclose(fd);
            $finish;
        end
    end

endmodule
