`timescale 1ns/1ps

module reset_test;

    logic       clk;
    logic       rst_n;
    logic       pd;
    logic [5:0] trim_pins;
    logic       trim_shift;
    logic       trim_sdi;
    logic       en_bias;
    logic       en_out;
    logic [5:0] trim;

    integer seed = 20;
    integer unknowns = 0;
    integer samples = 0;
    logic [7:0] outputs;

    kindly_load_ctrl dut (.*);

    task sample;
        begin
            outputs = {en_bias, en_out, trim};
            for (int bit_index = 0; bit_index < 8; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknowns = unknowns + 1;
            samples = samples + 1;
        end
    endtask

    task random_inputs;
        begin
            pd         = ($random(seed) & 63) == 0 ? ~pd : pd;
            trim_pins  = $random(seed);
            trim_shift = $random(seed);
            trim_sdi   = $random(seed);
        end
    endtask

    task clock_cycles(input integer count);
        for (int cycle = 0; cycle < count; cycle++) begin
            #50 clk = 1'b1;
            #1 sample();
            #49 clk = 1'b0;
            #1 sample();
            random_inputs();
        end
    endtask

    initial begin
        // RESET WITH EVERY INPUT UNKNOWN
        clk        = 1'bx;
        rst_n      = 1'bx;
        pd         = 1'bx;
        trim_pins  = 'x;
        trim_shift = 1'bx;
        trim_sdi   = 1'bx;
        #1 rst_n = 1'b0;
        repeat (20) #5 sample();

        // CLOCK RUNNING, OTHER INPUTS UNKNOWN
        clk = 1'b0;
        for (int cycle = 0; cycle < 10; cycle++) begin
            #50 clk = 1'b1;
            #1 sample();
            #49 clk = 1'b0;
            #1 sample();
        end

        // INPUTS KNOWN, STILL IN RESET
        pd = 1'b0;
        random_inputs();
        clock_cycles(10);

        // RELEASE AND RUN
        // pd is low at release, so the sequencer reaches en_out and is then toggled at random.
        pd = 1'b0;
        #24 rst_n = 1'b1;
        clock_cycles(400);

        $display("reset_test: %0d output samples of 8 bits", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
