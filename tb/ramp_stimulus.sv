// KENSA ramp stimulus

`timescale 1ns / 1fs

module ramp_stimulus;

    localparam real HALF_TICK_NS = 500.0 / 26.0;
    localparam int HOLD_TICKS = 3;
    localparam int TAIL_TICKS = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       tx_en = 1'b0;
    logic [5:0] target = 6'd33;
    logic       range_in = 1'b1;
    logic [2:0] prescale = 3'd0;
    logic [5:0] code;
    logic [5:0] bias_en;
    logic       range_hi;
    logic       active;

    int    events;
    int    target_value;
    int    range_value;
    string events_path;
    logic  logging = 1'b0;

    ramp_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .tx_en(tx_en), .target(target), .range_in(range_in),
        .prescale(prescale), .code(code), .bias_en(bias_en), .range_hi(range_hi), .active(active)
    );

    // Clock at 26 MHz, first rising edge at 2 ns
    initial begin
        #2 clk = 1'b1;
        forever #(HALF_TICK_NS) clk = ~clk;
    end

    // Log every change of the outputs, with the values at the end of its time step
    always @(code, bias_en, range_hi, active) begin
        if (logging)
            $fstrobe(events, "%.6f %b %b %b %b", $realtime, active, range_hi, code, bias_en);
    end

    initial begin
        if (!$value$plusargs("events=%s", events_path))
            events_path = "events.txt";
        if ($value$plusargs("target=%d", target_value))
            target = 6'(target_value);
        if ($value$plusargs("range=%d", range_value))
            range_in = range_value[0];
        events = $fopen(events_path, "w");
        if (events == 0) begin
            $display("ramp_stimulus: can't open %s", events_path);
            $fatal(1);
        end
        $fdisplay(events, "time_ns active range_hi code bias_en");

        // Reset, then key the sequencer at 10 ns
        #0.1 rst_n = 1'b0;
        logging = 1'b1;
        #0.4 rst_n = 1'b1;
        #9.5 tx_en = 1'b1;
        $display("ramp_stimulus: tx_en rises at %.3f ns, target %0d, range_in %b", $realtime, target, range_in);

        // Hold until the target is reached and a few ticks more
        wait (code == target);
        $display("ramp_stimulus: code %0d reached at %.3f ns", code, $realtime);
        repeat (HOLD_TICKS) @(posedge clk);
        #1 tx_en = 1'b0;
        $display("ramp_stimulus: tx_en falls at %.3f ns", $realtime);

        // Release until active drops
        wait (active == 1'b0);
        $display("ramp_stimulus: active drops at %.3f ns", $realtime);
        repeat (TAIL_TICKS) @(posedge clk);
        $fdisplay(events, "%.6f end", $realtime);
        $fclose(events);
        $display("ramp_stimulus: wrote %s, ending at %.3f ns", events_path, $realtime);
        $finish;
    end

    // Stop a ramp that never finishes
    initial begin
        #20000;
        $display("ramp_stimulus: the ramp did not finish within 20 us");
        $fatal(1);
    end

endmodule
