// Ramp sequencer reset test

`timescale 1ns / 1ps

module ramp_sequencer_reset_tb;

    localparam real CLOCK_PERIOD_NS = 1000.0 / 26.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tx_en;
    logic [5:0] target;
    logic       range_in;
    logic [2:0] prescale;

    logic [5:0] code;
    logic [5:0] bias_en;
    logic       range_hi;
    logic       active;

    ramp_sequencer dut (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .target(target), .range_in(range_in),
        .prescale(prescale), .code(code), .bias_en(bias_en), .range_hi(range_hi), .active(active)
    );

    always #(CLOCK_PERIOD_NS / 2.0) clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;

    // Count output bits that are X or Z
    task automatic sample(input string when);
        logic [13:0] outputs;
        int unknown;

        outputs = {code, bias_en, range_hi, active};
        unknown = 0;
        foreach (outputs[k])
            if (outputs[k] === 1'bx || outputs[k] === 1'bz)
                unknown++;
        samples++;
        if (unknown > 0)
            $display("%0t ns %s: %0d unknown output bits (code %b bias_en %b range_hi %b active %b)",
                     $time, when, unknown, code, bias_en, range_hi, active);
        unknown_outputs += unknown;
    endtask

    task automatic sample_ticks(input int ticks, input string when);
        repeat (ticks) begin
            @(posedge clk);
            #1;
            sample(when);
        end
    endtask

    // Stop a run that hangs before its summary
    initial begin
        #(1_000_000.0);
        $display("ramp_sequencer_reset_tb: time limit reached before the end");
        $fatal(1);
    end

    initial begin
        // Hold reset from time 0 with the inputs asking for a ramp
        // Drive rst_n low with a nonblocking assignment, so that every flop has reached its event
        // control and sees the falling edge at time 0.
        rst_n <= 1'b0;
        tx_en <= 1'b1;
        target <= 6'd63;
        range_in <= 1'b1;
        prescale <= 3'd0;

        #1;
        sample("reset asserted at time 0");
        sample_ticks(4, "reset held");
        $display("reset held from time 0: %0d unknown bits in %0d samples", unknown_outputs, samples);

        // Release reset between clock edges and follow the ramp
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        sample("reset released");
        sample_ticks(24, "after release");
        $display("after release: %0d unknown bits in %0d samples", unknown_outputs, samples);
        if (code == 6'd0)
            $display("note: the ramp had not started 24 ticks after release");

        // Assert reset mid-ramp between clock edges
        @(negedge clk);
        #(CLOCK_PERIOD_NS / 4.0);
        rst_n = 1'b0;
        #1;
        sample("reset asserted mid-ramp");
        sample_ticks(3, "reset held mid-ramp");

        // Release again with the inputs still keyed
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        sample("reset released mid-ramp");
        sample_ticks(24, "after the second release");
        $display("after the mid-ramp reset: %0d unknown bits in %0d samples", unknown_outputs, samples);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
