`timescale 1ns/1ps

// FUNCTION AROUND THE MODEL
module trim_reg_tb;

    localparam real ClockPeriod = 100.0;  // ns, the tester's 10 MHz serial clock
    localparam real SettleTime = 3000.0;  // ns, about ten model time constants
    localparam real Tolerance = 0.05;     // of one model step

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sdi = 1'b0;
    logic load = 1'b0;
    logic sdo, sdo_next;
    logic [4:0] trim, trim_next;

    logic phi1 = 1'b0;
    logic phi1e = 1'b0;
    logic phi2 = 1'b0;
    logic phic = 1'b0;
    real pd = 3.3;  // pixel held in reset
    real vref = 1.5;
    real out;

    int failures = 0;
    int checks = 0;
    real step_v;
    real settled_v;
    logic [4:0] code_now;
    logic [4:0] code_chained;

    trim_reg register_first (
        .clk, .rst_n, .sdi, .load, .sdo, .trim
    );

    // the next column of a chain, to check sdo
    trim_reg register_next (
        .clk, .rst_n, .sdi(sdo), .load, .sdo(sdo_next), .trim(trim_next)
    );

    column_model model (
        .pd, .vref, .phi1, .phi1e, .phi2, .phic, .trim, .sleep(1'b0), .out
    );

    function automatic real expected_shift(input logic [4:0] from_code, input logic [4:0] to_code);
        return model.trim_shift(to_code) - model.trim_shift(from_code);
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic check_output(input real expected_v, input string what);
        check((out - expected_v) < Tolerance * step_v && (expected_v - out) < Tolerance * step_v,
              $sformatf("%s, out %.6f V against %.6f V", what, out, expected_v));
    endtask

    // Data changes on the falling edge, as a tester drives it, and the
    // register samples on the rising edge.
    task automatic clock_pulse();
        #(ClockPeriod / 2) clk = 1'b1;
        #(ClockPeriod / 2) clk = 1'b0;
    endtask

    // SHIFT, MSB FIRST
    // Checks after every edge that neither the shadow nor the model output
    // has moved, then again after a full settling time before the load.
    task automatic shift_code(input logic [4:0] code);
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            sdi = code[bit_index];
            clock_pulse();
            check(trim === code_now, $sformatf("trim %0d changed to %0d while shifting", code_now, trim));
            check_output(settled_v, $sformatf("output moved while shifting code %0d", code));
        end
        #(SettleTime);
        check_output(settled_v, $sformatf("output moved after shifting code %0d before its load", code));
        check(sdo === code[4], $sformatf("sdo %b after shifting code %0d", sdo, code));
    endtask

    // LOAD
    // Two load edges in a row must leave the code and the chain alone.
    task automatic load_code(input logic [4:0] code);
        logic [4:0] previous;
        previous = code_now;
        load = 1'b1;
        clock_pulse();
        clock_pulse();
        load = 1'b0;
        check(trim === code, $sformatf("trim %0d after loading code %0d", trim, code));
        check(trim_next === code_chained,
              $sformatf("next column holds %0d after loading, not %0d", trim_next, code_chained));
        #(SettleTime);
        check_output(settled_v + expected_shift(previous, code),
                     $sformatf("output after loading code %0d over code %0d", code, previous));
        settled_v = out;
        code_chained = code;
        code_now = code;
    endtask

    // ROW CLOCKS UP TO THE FREEZE
    initial begin
        #1 phic = 1'b1;
        #99 phi1 = 1'b1;
        phi1e = 1'b1;
        #1880 phi1e = 1'b0;
        #20 phi1 = 1'b0;
        #50 phi2 = 1'b1;
        #1650 phic = 1'b0;
    end

    initial begin
        logic [4:0] codes [$];
        $timeformat(-9, 0, " ns", 0);

        // RESET
        #10 rst_n = 1'b0;
        #190 rst_n = 1'b1;
        code_now = 5'd16;
        code_chained = 5'd16;
        check(trim === 5'd16, $sformatf("trim %b after reset", trim));
        check(trim_next === 5'd16, $sformatf("next column trim %b after reset", trim_next));
        check(sdo === 1'b1, $sformatf("sdo %b after reset", sdo));

        // OUTPUT AT THE RESET CODE
        #(3700.0 - 200.0 + SettleTime);
        settled_v = out;
        step_v = model.trim_shift(5'd17) - model.trim_shift(5'd16);
        if (step_v < 0.0) step_v = -step_v;
        check(step_v > 0.0, "the model gives no trim step");
        $display("trim_step_mv = %.4f", 1000.0 * step_v);

        // CODES
        // Alternating from both ends reaches every code with large steps,
        // the walking ones move one bit at a time.
        for (int index = 0; index < 16; index++) begin
            codes.push_back(5'(index));
            codes.push_back(5'(31 - index));
        end
        codes.push_back(5'd16);
        codes.push_back(5'd15);
        for (int bit_index = 0; bit_index < 5; bit_index++) codes.push_back(5'd1 << bit_index);
        codes.push_back(5'd16);

        foreach (codes[index]) begin
            shift_code(codes[index]);
            load_code(codes[index]);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule


// RESET TEST
module trim_reg_reset_tb;

    localparam real ClockPeriod = 100.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sdi = 1'bx;
    logic load = 1'bx;
    logic sdo;
    logic [4:0] trim;

    int unknowns = 0;
    int samples = 0;

    trim_reg dut (.clk, .rst_n, .sdi, .load, .sdo, .trim);

    task automatic count_unknowns(input string when);
        logic [5:0] outputs;
        int found;
        outputs = {sdo, trim};
        found = 0;
        foreach (outputs[index]) if (outputs[index] === 1'bx || outputs[index] === 1'bz) found++;
        samples++;
        unknowns += found;
        if (found > 0) $display("UNKNOWN at %0t: %0d bits %s (sdo %b, trim %b)", $time, found, when, sdo, trim);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // POWER-UP WITH UNKNOWN INPUTS
        #10 rst_n = 1'b0;
        #10 count_unknowns("in reset");
        repeat (3) begin
            #(ClockPeriod / 2) clk = 1'b1;
            #1 count_unknowns("at a clock edge in reset");
            #(ClockPeriod / 2 - 1) clk = 1'b0;
            #1 count_unknowns("after a clock edge in reset");
        end

        // RELEASE, SHIFT AND LOAD
        sdi = 1'b0;
        load = 1'b0;
        #(ClockPeriod) rst_n = 1'b1;
        #10 count_unknowns("after release");
        for (int cycle = 0; cycle < 8; cycle++) begin
            sdi = cycle[0];
            load = (cycle == 5);
            #(ClockPeriod / 2) clk = 1'b1;
            #1 count_unknowns("while shifting");
            #(ClockPeriod / 2 - 1) clk = 1'b0;
        end

        // RESET WITH THE CLOCK HIGH
        #(ClockPeriod / 2) clk = 1'b1;
        #10 rst_n = 1'b0;
        #10 count_unknowns("in reset with the clock high");
        #(ClockPeriod) rst_n = 1'b1;
        #10 count_unknowns("after the second release");

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
