// Real-number model of the analog pipeline: six 1.5-bit stages and the flash, with the converter's decision timing.
`timescale 1ns / 1ps

module pipeline (
    input  logic        dclk,
    input  real         vin,    // differential input at the sampling instant of this rising edge, V
    output logic [14:0] raw     // {b1h, b1l, ..., b6h, b6l, fh, fm, fl}
);

    // PARAMETERS
    // Ideal values until load_parameters reads a characterisation; benches may also set them directly.
    real vref = 0.8;
    real gain [1:6];
    real cubic [1:6];
    real dac_gain [1:6];
    real offset [1:6];
    real mid_offset [1:6];         // further offset of the middle branch, D = 0
    real settle [1:6];
    real threshold_high [1:6];
    real threshold_low [1:6];
    real noise [1:6];              // input-referred rms of each stage, OTA and kT/C together
    real flash_threshold [1:3];    // low, mid, high
    bit  noise_on = 1'b0;
    int  seed = 1;

    initial begin
        for (int k = 1; k <= 6; k++) begin
            gain[k] = 2.0;
            cubic[k] = 0.0;
            dac_gain[k] = 1.0;
            offset[k] = 0.0;
            mid_offset[k] = 0.0;
            settle[k] = 0.0;
            threshold_high[k] = 0.2;
            threshold_low[k] = -0.2;
            noise[k] = 0.0;
        end
        flash_threshold[1] = -0.4;
        flash_threshold[2] = 0.0;
        flash_threshold[3] = 0.4;
    end

    // STAGE TRANSFER
    function automatic real residue(int k, real x, int d);
        real level;
        level = dac_gain[k] * d * vref - offset[k] - ((d == 0) ? mid_offset[k] : 0.0);
        return (gain[k] * x + cubic[k] * x * x * x - level) * (1.0 - settle[k]);
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = ($itor($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = $itor($random(seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // CONVERSION OF ONE SAMPLE
    // Decisions are kept by sample number, so each stage's bits can be put out in the period that the
    // converter puts them out in.
    localparam int DEPTH = 8;
    logic [1:0] stage_bits [0:DEPTH-1][1:6];
    logic [2:0] flash_bits [0:DEPTH-1];
    int sample = 0;

    always @(posedge dclk) begin
        real x;
        int  slot;
        slot = sample % DEPTH;
        x = vin;
        for (int k = 1; k <= 6; k++) begin
            logic high, low;
            if (noise_on) x = x + noise[k] * gaussian();
            high = x > threshold_high[k];
            low = x > threshold_low[k];
            stage_bits[slot][k] = {high, low};
            x = residue(k, x, int'(high) + int'(low) - 1);
        end
        flash_bits[slot] = {x > flash_threshold[3], x > flash_threshold[2], x > flash_threshold[1]};
        sample = sample + 1;
    end

    // OUTPUT TIMING
    // Sample p is taken at rising edge p. After that edge the even stages put out their bits for the falling
    // edge: stage 2 of sample p - 1, stage 4 of p - 2, stage 6 of p - 3. After the falling edge the odd stages
    // and the flash put out theirs for rising edge p + 1: stage 1 of p, stage 3 of p - 1, stage 5 of p - 2 and
    // the flash of p - 3.
    function automatic logic [1:0] bits_of(int k, int age);
        int n;
        n = sample - 1 - age;
        return (n < 0) ? 2'b00 : stage_bits[n % DEPTH][k];
    endfunction

    initial raw = '0;

    always @(posedge dclk) begin
        #1;
        raw[12:11] = bits_of(2, 1);
        raw[8:7]   = bits_of(4, 2);
        raw[4:3]   = bits_of(6, 3);
    end

    always @(negedge dclk) begin
        int n;
        #1;
        raw[14:13] = bits_of(1, 0);
        raw[10:9]  = bits_of(3, 1);
        raw[6:5]   = bits_of(5, 2);
        n = sample - 1 - 3;
        raw[2:0]   = (n < 0) ? 3'b000 : flash_bits[n % DEPTH];
    end

    // CHARACTERISATION
    // Reads the name and value pairs of a parameter file; every name must be known and every one present.
    localparam int PARAMETER_COUNT = 2 + 3 + 6 * 10 + 3;   // vref, sampling instant, track delays, stages, flash

    real ota_noise [1:6];
    real ktc_noise [1:6];

    task automatic load_parameters(input string path);
        int fd, count, line_number;
        string line, name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot open", path);
        count = 0;
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "%s:%0d: not a name and a number", path, line_number);
            if (value != value) $fatal(1, "%s:%0d: %s is not a number", path, line_number, name);
            if (!assign_parameter(name, value)) $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
            count++;
        end
        $fclose(fd);
        if (count != PARAMETER_COUNT) $fatal(1, "%s: %0d values, not %0d", path, count, PARAMETER_COUNT);
        for (int k = 1; k <= 6; k++) noise[k] = $sqrt(ota_noise[k] * ota_noise[k] + ktc_noise[k] * ktc_noise[k]);
    endtask

    // Icarus matches strings in a case statement wrongly, so the names are compared one by one.
    function automatic bit assign_parameter(string name, real value);
        string field, digit;
        int k;
        if (name == "vref_v") vref = value;
        else if (name == "flash_threshold_low_v") flash_threshold[1] = value;
        else if (name == "flash_threshold_mid_v") flash_threshold[2] = value;
        else if (name == "flash_threshold_high_v") flash_threshold[3] = value;
        else if (name == "sample_time_s" || name == "track_delay_low_s" || name == "track_delay_mid_s"
                 || name == "track_delay_high_s") ;   // read by the converter model around this one
        else begin
            if (name.len() < 8 || name.substr(0, 4) != "stage" || name.substr(6, 6) != "_") return 0;
            digit = name.substr(5, 5);
            k = digit.atoi();
            if (k < 1 || k > 6) return 0;
            field = name.substr(7, name.len() - 1);
            if (field == "gain") gain[k] = value;
            else if (field == "cubic") cubic[k] = value;
            else if (field == "dac_gain") dac_gain[k] = value;
            else if (field == "offset_v") offset[k] = value;
            else if (field == "mid_offset_v") mid_offset[k] = value;
            else if (field == "settle") settle[k] = value;
            else if (field == "threshold_high_v") threshold_high[k] = value;
            else if (field == "threshold_low_v") threshold_low[k] = value;
            else if (field == "ota_noise_v") ota_noise[k] = value;
            else if (field == "ktc_noise_v") ktc_noise[k] = value;
            else return 0;
        end
        return 1;
    endfunction

endmodule
