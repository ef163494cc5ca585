// One row read of the column model with the bench's clock sequence.
`timescale 1ns/1ps

module row_tb;

    real pd, vref, out;
    real pd_signal, pd_reset, sample_us, sleep_us;
    logic phi1 = 1'b0, phi1e = 1'b0, phi2 = 1'b0, phic = 1'b0, sleep = 1'b0;
    logic [4:0] trim;
    int code;
    bit held;

    column_model dut (
        .pd(pd), .vref(vref),
        .phi1(phi1), .phi1e(phi1e), .phi2(phi2), .phic(phic),
        .trim(trim), .sleep(sleep), .out(out)
    );

    // ROW
    // Times are those of benches/column_fixture.sp with the row starting at 0,
    // and out is printed as NAME at the ADC sample.
    task automatic row(input string name);
        pd = pd_signal;
        fork
            begin
                #1    phic = 1'b1;
                #99   phi1 = 1'b1; phi1e = 1'b1;
                #1880 phi1e = 1'b0;
                #20   phi1 = 1'b0;
                #50   phi2 = 1'b1;
                #150  pd = dut.vdd;
                #1000 pd = pd_reset;
                #500  phic = 1'b0;
                #5800 phi2 = 1'b0;
            end
            begin
                #(sample_us * 1000.0);
                $display("%s = %.9f", name, out);
            end
        join
    endtask

    // With +held_in_reset the photodiode stays at the supply, as in a trim
    // step. With +sleep_us=T a first row is read, the column sleeps for T us
    // from 10 us, and the row printed as out_v starts 10 us after wake.
    initial begin
        if (!$value$plusargs("vref=%f", vref)) vref = 2.5;
        if (!$value$plusargs("code=%d", code)) code = 16;
        if (!$value$plusargs("sample_us=%f", sample_us)) sample_us = 8.0;
        if (!$value$plusargs("sleep_us=%f", sleep_us)) sleep_us = 0.0;
        held = $test$plusargs("held_in_reset");
        trim = code[4:0];
        #0;
        if (held || !$value$plusargs("pd_signal=%f", pd_signal)) pd_signal = dut.vdd;
        if (held || !$value$plusargs("pd_reset=%f", pd_reset)) pd_reset = dut.vdd;

        if (sleep_us > 0.0) begin
            row("before_v");
            #(10000.0 - $realtime) sleep = 1'b1;
            #(sleep_us * 500.0) $display("sleep_out_v = %.9f", out);
            #(sleep_us * 500.0) sleep = 1'b0;
            #10000;
        end
        row("out_v");
        $finish;
    end

endmodule
