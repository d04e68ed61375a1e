// Aligns the pipeline's stage decisions and adds them into the output code.
`timescale 1ns / 1ps

module correction (
    input  logic        dclk,
    input  logic        rst_n,
    input  logic [14:0] raw,    // {b1h, b1l, ..., b6h, b6l, fh, fm, fl}
    output logic [7:0]  dout,   // offset binary
    output logic        valid
);

    localparam int LATENCY = 5;  // dclk rises from the sampling edge to dout

    // STAGE DECISIONS
    logic [1:0] stage_bits [1:6];
    logic [2:0] flash_bits;

    assign stage_bits[1] = raw[14:13];
    assign stage_bits[2] = raw[12:11];
    assign stage_bits[3] = raw[10:9];
    assign stage_bits[4] = raw[8:7];
    assign stage_bits[5] = raw[6:5];
    assign stage_bits[6] = raw[4:3];
    assign flash_bits    = raw[2:0];

    // CAPTURE
    // Odd stages and the flash decide after p1e falls and are taken on the rising edge;
    // even stages decide half a period later and are taken on the falling edge.
    logic [1:0] odd_q [1:3];
    logic [2:0] flash_q;
    logic [1:0] even_fall [1:3];
    logic [1:0] even_q [1:3];

    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k <= 3; k++) begin
                odd_q[k]  <= '0;
                even_q[k] <= '0;
            end
            flash_q <= '0;
        end else begin
            for (int k = 1; k <= 3; k++) begin
                odd_q[k]  <= stage_bits[2 * k - 1];
                even_q[k] <= even_fall[k];
            end
            flash_q <= flash_bits;
        end
    end

    always_ff @(negedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k <= 3; k++) even_fall[k] <= '0;
        end else begin
            for (int k = 1; k <= 3; k++) even_fall[k] <= stage_bits[2 * k];
        end
    end

    // ALIGNMENT
    // After a rising edge the captured bits belong to samples n-1 (stage 1), n-2 (stages 2, 3),
    // n-3 (stages 4, 5) and n-4 (stage 6, flash), so earlier stages wait in shift registers.
    logic [1:0] s1_delay [1:3];
    logic [1:0] s2_delay [1:2];
    logic [1:0] s3_delay [1:2];
    logic [1:0] s4_delay;
    logic [1:0] s5_delay;

    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 1; k <= 3; k++) s1_delay[k] <= '0;
            for (int k = 1; k <= 2; k++) begin
                s2_delay[k] <= '0;
                s3_delay[k] <= '0;
            end
            s4_delay <= '0;
            s5_delay <= '0;
        end else begin
            s1_delay[1] <= odd_q[1];
            s1_delay[2] <= s1_delay[1];
            s1_delay[3] <= s1_delay[2];
            s2_delay[1] <= even_q[1];
            s2_delay[2] <= s2_delay[1];
            s3_delay[1] <= odd_q[2];
            s3_delay[2] <= s3_delay[1];
            s4_delay    <= even_q[2];
            s5_delay    <= odd_q[3];
        end
    end

    // OVERLAP ADD
    // A stage's code is the number of its comparators that fired (0, 1 or 2), weighted 2^(7-k);
    // the flash adds its thermometer count.
    logic [1:0] code [1:6];
    logic [1:0] flash_code;
    logic [9:0] sum;

    assign code[1]    = s1_delay[3][1] + s1_delay[3][0];
    assign code[2]    = s2_delay[2][1] + s2_delay[2][0];
    assign code[3]    = s3_delay[2][1] + s3_delay[2][0];
    assign code[4]    = s4_delay[1] + s4_delay[0];
    assign code[5]    = s5_delay[1] + s5_delay[0];
    assign code[6]    = even_q[3][1] + even_q[3][0];
    assign flash_code = flash_q[2] + flash_q[1] + flash_q[0];

    assign sum = (10'(code[1]) << 6) + (10'(code[2]) << 5) + (10'(code[3]) << 4)
               + (10'(code[4]) << 3) + (10'(code[5]) << 2) + (10'(code[6]) << 1)
               + 10'(flash_code);

    // OUTPUT
    logic [2:0] fill;

    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            dout  <= '0;
            valid <= 1'b0;
            fill  <= '0;
        end else begin
            dout <= (sum > 10'd255) ? 8'd255 : sum[7:0];
            if (fill == 3'(LATENCY - 1)) begin
                valid <= 1'b1;
            end else begin
                fill <= fill + 3'd1;
            end
        end
    end

endmodule
