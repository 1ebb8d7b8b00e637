// Trim register and power-down sequencer of the kindly_load reference buffer.
`timescale 1ns/1ps

module kindly_load_ctrl #(
    parameter int BIAS_CYCLES = 40   // bias settling before the output stage, in clocks
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] trim_pins,
    input  logic       trim_shift,
    input  logic       trim_sdi,
    output logic       en_bias,
    output logic       en_out,
    output logic [5:0] trim
);

    localparam int COUNT_BITS = $clog2(BIAS_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] COUNT_LAST = COUNT_BITS'(BIAS_CYCLES - 1);

    // RESET SYNCHRONISER
    logic reset_meta_n;
    logic reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // TRIM REGISTER
    // A serial load shifts into trim_shadow and reaches the DAC in one step, on the clock after
    // trim_shift falls, so the buffer never sees the codes in between.
    logic       trim_loaded;
    logic       trim_shifting;
    logic [5:0] trim_shadow;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            trim          <= 6'b0;
            trim_shadow   <= 6'b0;
            trim_loaded   <= 1'b0;
            trim_shifting <= 1'b0;
        end else if (!trim_loaded) begin
            trim        <= trim_pins;
            trim_shadow <= trim_pins;
            trim_loaded <= 1'b1;
        end else begin
            trim_shifting <= trim_shift;
            if (trim_shift)
                trim_shadow <= {trim_shadow[4:0], trim_sdi};
            else if (trim_shifting)
                trim <= trim_shadow;
        end
    end

    // POWER-DOWN SEQUENCER
    logic [COUNT_BITS-1:0] bias_count;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            en_bias    <= 1'b0;
            en_out     <= 1'b0;
            bias_count <= '0;
        end else if (pd) begin
            // en_bias drops one clock after en_out, so the output stage is never driven unbiased
            en_bias    <= en_out;
            en_out     <= 1'b0;
            bias_count <= '0;
        end else begin
            en_bias <= 1'b1;
            if (en_bias && !en_out) begin
                if (bias_count == COUNT_LAST)
                    en_out <= 1'b1;
                else
                    bias_count <= bias_count + 1'b1;
            end
        end
    end

endmodule
