`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 25.0;

    logic clk = 1'b0;
    logic pd;
    logic tx_en = 1'b0;
    logic [1:0] g_in = 2'b10;
    logic bias_en, fast, sw_on, rtz, clamp, rst, ready;
    logic [1:0] g;
    logic supply = 1'b0;
    logic clock_on = 1'b0;

    // the gate netlist with the kit's power pins, which the runner adds
    sequencer dut (
        .clk(clk), .pd(pd), .tx_en(tx_en), .g_in(g_in),
        .bias_en(bias_en), .fast(fast), .sw_on(sw_on), .rtz(rtz), .clamp(clamp),
        .rst(rst), .ready(ready), .g(g)
    );

    initial begin
        force dut.VPWR = supply;
        force dut.VGND = 1'b0;
    end

    wire [8:0] outputs = {bias_en, fast, sw_on, rtz, clamp, rst, ready, g};

    initial forever begin
        wait (clock_on);
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // OUTPUT CHECKS
    logic [8:0] ever_unknown = '0;
    int samples = 0;

    task automatic sample(string when);
        logic [8:0] unknown;
        samples++;
        for (int i = 0; i < 9; i++)
            unknown[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        if (unknown != 0 && (unknown & ~ever_unknown) != 0)
            $display("unknown at %.3f ns (%s): bias_en=%b fast=%b sw_on=%b rtz=%b clamp=%b rst=%b ready=%b g=%b",
                     $realtime, when, bias_en, fast, sw_on, rtz, clamp, rst, ready, g);
        ever_unknown |= unknown;
    endtask

    task automatic sample_cycles(int count, string when);
        repeat (count) begin
            @(posedge clk);
            #5.0;
            sample(when);
            #10.0;
            sample(when);
        end
    endtask

    // SUPPLY RAMP
    // The logic simulator has no voltage, so the ramp is the supply unknown for 400 ns
    // between off and on. Every flip-flop comes out of it unknown.
    task automatic ramp_supply;
        #100.0;
        supply = 1'bx;
        #400.0;
        supply = 1'b1;
        #1.0;
    endtask

    initial begin
        bit pd_low_ramp;
        pd_low_ramp = $test$plusargs("pd_low_ramp");

        if (!pd_low_ramp) begin
            pd = 1'b1;
            ramp_supply();

            // PD high, clock stopped: OFF at once
            sample("supplies up, PD high, clock stopped");
            #200.0;
            sample("supplies up, PD high, clock stopped");

            clock_on = 1'b1;
            sample_cycles(8, "PD high, clock running");

            #3.7;
            pd = 1'b0;
            sample_cycles(40, "wake-up");
            #2.0;
            tx_en = 1'b1;
            sample_cycles(6, "transmit");
            tx_en = 1'b0;
            sample_cycles(40, "recovery");

            $display("outputs sampled: %0d", samples);
            $display("unknown_outputs = %0d", $countones(ever_unknown));
        end else begin
            // the supplies ramp with PD low and the clock running
            pd = 1'b0;
            clock_on = 1'b1;
            ramp_supply();
            sample_cycles(100, "PD low since the ramp");
            $display("PD low during the ramp: %0d of 9 outputs unknown in 100 clock cycles after it",
                     $countones(ever_unknown));
            ever_unknown = '0;
            @(posedge clk);
            #6.0;
            pd = 1'b1;
            sample_cycles(4, "PD pulse after the ramp");
            pd = 1'b0;
            sample_cycles(60, "wake-up after the PD pulse");
            $display("PD low during the ramp: %0d of 9 outputs unknown after a PD pulse",
                     $countones(ever_unknown));
        end
        $finish;
    end

endmodule
