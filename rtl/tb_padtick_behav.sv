`timescale 1ns / 1fs
// Self-checking testbench of the padtick behavioural model against the model's table at typical

module tb_padtick_behav;

    // A period must match the table within this share. Both sides write periods to 10 fs or
    // finer, so any change of a frequency in the table (0.1 Hz, 2 ppm at the top code) is seen.
    localparam real TOLERANCE = 1.0e-7;
    // time after an event at which its effect is read, one step of the time precision
    localparam real SETTLE = 1.0e-6;
    localparam real TIME_LIMIT = 100.0e6;

    logic       vdd_level = 1'b1;
    logic       vss_level = 1'b0;
    logic       en = 1'b0;
    logic [4:0] trim = 5'd16;
    wire        vdd = vdd_level;
    wire        vss = vss_level;
    wire        out;

    padtick dut (
        .VDD(vdd),
        .VSS(vss),
        .EN(en),
        .TRIM4(trim[4]),
        .TRIM3(trim[3]),
        .TRIM2(trim[2]),
        .TRIM1(trim[1]),
        .TRIM0(trim[0]),
        .OUT(out)
    );

    real expected [0:31];
    real enable_delay;
    real longest = 0.0;
    integer codes = 0;
    integer checks = 0;
    integer failures = 0;
    integer rises = 0;
    logic quiet = 1'b0;

    task automatic check(input logic good, input string what);
        checks = checks + 1;
        if (good !== 1'b1) begin
            $display("fail %0s at %.3f ns", what, $realtime);
            failures = failures + 1;
        end
    endtask

    function automatic logic near(input real measured, input real target);
        real difference;
        difference = measured - target;
        return (difference < 0.0 ? -difference : difference) <= TOLERANCE * target;
    endfunction

    // rising edges, and OUT while it must stay low
    always @(out) begin
        if (out === 1'b1)
            rises = rises + 1;
        if (quiet)
            check(out === 1'b0, "OUT left low while disabled");
    end

    // The next rising edge within limit ns, or -1.
    task automatic next_rise(input real limit, output real at);
        integer earlier;
        earlier = rises;
        at = -1.0;
        fork
            begin
                wait (rises != earlier);
                at = $realtime;
            end
            #(limit);
        join_any
        disable fork;
    endtask

    // A period between two rising edges, the later one checked against the table at code.
    task automatic check_period(input integer code, input real start, output real stop);
        next_rise(2.0 * longest, stop);
        if (stop < 0.0)
            check(1'b0, $sformatf("no rising edge at code %0d", code));
        else
            check(near(stop - start, expected[code]),
                  $sformatf("period %.6f ns at code %0d, table %.6f ns", stop - start, code,
                            expected[code]));
    endtask

    function automatic integer read_cases(input string path);
        integer file, status, code, i;
        logic [8*16-1:0] word;
        real value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %0s", path);
            return 0;
        end
        status = $fscanf(file, " %s %f", word, enable_delay);
        if (status != 2 || word != "enable_ns" || !(enable_delay > 0.0)) begin
            $display("error: %0s has no enable_ns line first", path);
            return 0;
        end
        for (i = 0; i < 32; i = i + 1) begin
            status = $fscanf(file, " %s %d %f", word, code, value);
            if (status != 3 || word != "period_ns" || code != i || !(value > 0.0)) begin
                $display("error: %0s has no period for code %0d", path, i);
                return 0;
            end
            expected[i] = value;
            if (value > longest)
                longest = value;
        end
        $fclose(file);
        return 1;
    endfunction

    initial begin
        #(TIME_LIMIT);
        $display("error: bench still running at %.0f ns", $realtime);
        $finish;
    end

    initial begin : steps
        string path;
        real start, at, stop, last;
        integer code, old, earlier;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("error: no +cases=FILE");
            $finish;
        end
        if (!read_cases(path))
            $finish;

        // standby
        #(1000.0);
        check(out === 1'b0, "OUT low with EN low");
        quiet = 1'b1;
        #(2.0 * longest);
        quiet = 1'b0;

        // enable delay
        // OUT changes once in the delay, at its first rising edge.
        earlier = rises;
        en = 1'b1;
        start = $realtime;
        #(SETTLE);
        check(out === 1'b0, "OUT low after EN rises");
        next_rise(enable_delay + 2.0 * longest, at);
        check(at >= 0.0 && near(at - start, enable_delay),
              $sformatf("first rising edge %.3f ns after EN, expected %.3f ns", at - start, enable_delay));
        check(rises == earlier + 1, "more than one rising edge in the enable delay");

        // every code
        // Each code is set just after a rising edge, so the period then running keeps the code
        // earlier it, and the two after it take the new one.
        last = at;
        for (code = 0; code < 32; code = code + 1) begin
            old = trim;
            #(SETTLE);
            trim = code;
            check_period(old, last, stop);
            check_period(code, stop, at);
            check_period(code, at, last);
            if (last < 0.0) begin
                $display("error: the oscillator stopped at code %0d", code);
                $finish;
            end
            codes = codes + 1;
        end

        // EN falling in a high pulse
        #(0.25 * expected[trim]);
        check(out === 1'b1, "OUT high a quarter period after a rising edge");
        earlier = rises;
        en = 1'b0;
        #(SETTLE);
        check(out === 1'b0, "OUT low at once after EN falls");
        quiet = 1'b1;
        #(3.0 * longest);
        quiet = 1'b0;
        check(rises == earlier, "rising edge after EN falls");

        // EN high for less than the enable delay
        earlier = rises;
        quiet = 1'b1;
        en = 1'b1;
        #(0.5 * enable_delay);
        en = 1'b0;
        #(enable_delay + 2.0 * longest);
        quiet = 1'b0;
        check(rises == earlier, "rising edge from an EN pulse shorter than the enable delay");

        // EN unknown
        en = 1'b1;
        next_rise(enable_delay + 2.0 * longest, at);
        check(at >= 0.0, "no rising edge after EN rises again");
        en = 1'bx;
        #(SETTLE);
        check(out === 1'bx, "OUT x with EN unknown");
        en = 1'b0;
        #(SETTLE);
        check(out === 1'b0, "OUT low with EN low again");

        // supplies off
        en = 1'b1;
        vdd_level = 1'b0;
        #(SETTLE);
        check(out === 1'bx, "OUT x with VDD at 0");
        earlier = rises;
        #(enable_delay + 2.0 * longest);
        check(out === 1'bx && rises == earlier, "OUT x throughout with VDD at 0");
        vdd_level = 1'bz;
        #(SETTLE);
        check(out === 1'bx, "OUT x with VDD open");

        vdd_level = 1'b1;
        start = $realtime;
        #(SETTLE);
        check(out === 1'b0, "OUT low after VDD returns");
        next_rise(enable_delay + 2.0 * longest, at);
        check(at >= 0.0 && near(at - start, enable_delay),
              $sformatf("first rising edge %.3f ns after VDD returns, expected %.3f ns", at - start,
                        enable_delay));

        vss_level = 1'bz;
        #(SETTLE);
        check(out === 1'bx, "OUT x with VSS open");
        vss_level = 1'b1;
        #(SETTLE);
        check(out === 1'bx, "OUT x with VSS at 1");
        vss_level = 1'b0;
        #(SETTLE);
        check(out === 1'b0, "OUT low after VSS returns");

        // trim unknown
        // The code is read at the next rising edge, which gives x instead until the code is known.
        next_rise(enable_delay + 2.0 * longest, at);
        #(SETTLE);
        code = trim;
        trim = 5'bx0101;
        #(expected[code] - SETTLE);
        #(SETTLE);
        check(out === 1'bx, "OUT x at the period after TRIM turns unknown");
        #(2.0 * longest);
        check(out === 1'bx, "OUT x while TRIM is unknown");
        earlier = rises;
        trim = 5'd7;
        #(SETTLE);
        check(out === 1'b1 && rises == earlier + 1, "OUT rises at once when TRIM is known again");
        check_period(7, $realtime - SETTLE, at);

        $display("codes = %0d", codes);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
