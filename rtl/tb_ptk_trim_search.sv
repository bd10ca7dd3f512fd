`timescale 1ns / 1fs
// Self-checking testbench of ptk_trim_search around the model's frequency table, on the
// macro's behavioural model

module tb_ptk_trim_search;

    localparam real REF_PERIOD = 1.0e9 / 1048576.0;
    localparam real TARGET_HZ = 32768.0;
    // The choice between neighbours rests on two windows, each quantised to one count, so codes
    // whose errors differ by less than two counts in 2048 are ties.
    localparam real RESOLUTION = 2.0 / 2048.0;
    localparam real JITTER = 1.0e-3;
    localparam real SEARCH_LIMIT = 200.0e6;
    localparam int HOLD_CYCLES = 4500;
    // reference cycles to wait for the model's first edge, 1 ms against its 185 us
    localparam int START_CYCLES = 1049;
    localparam logic [4:0] MID_CODE = 5'd16;

    logic       clk_ref = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    wire        osc;
    logic [4:0] trim;
    logic       done;

    ptk_trim_search dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .start(start),
        .osc(osc),
        .trim(trim),
        .done(done)
    );

    real periods [0:31];
    logic [8*64-1:0] name;
    integer expected;
    integer seed = 1;
    integer file;
    integer cases = 0;
    integer ties = 0;
    integer failures = 0;
    integer done_rises = 0;
    logic table_ready = 1'b0;

    function automatic real fraction();
        return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
    endfunction

    // reference clock
    initial begin
        wait (table_ready);
        #(REF_PERIOD * fraction());
        forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
    end

    // oscillator
    // The macro's model takes each cycle's period at its rising edge from the code then on trim,
    // with Gaussian period jitter. Every case loads its periods into the model.
    wire vdd = 1'b1;
    wire vss = 1'b0;
    logic running = 1'b0;

    padtick #(.JITTER(JITTER)) oscillator (
        .VDD(vdd),
        .VSS(vss),
        .EN(1'b1),
        .TRIM4(trim[4]),
        .TRIM3(trim[3]),
        .TRIM2(trim[2]),
        .TRIM1(trim[1]),
        .TRIM0(trim[0]),
        .OUT(osc)
    );

    // The model gives x for an unknown code, which the search would take as a level.
    always @(osc)
        if (running && $isunknown(osc)) begin
            $display("error: oscillator unknown with trim %b at %.0f ns", trim, $realtime);
            failures = failures + 1;
        end

    always @(posedge done)
        done_rises = done_rises + 1;

    function automatic real error_of(input integer code);
        real ratio;
        ratio = 1.0e9 / (periods[code] * TARGET_HZ) - 1.0;
        return ratio < 0.0 ? -ratio : ratio;
    endfunction

    function automatic integer read_case();
        integer i, status;
        status = $fscanf(file, " %s %d", name, expected);
        if (status != 2)
            return 0;
        for (i = 0; i < 32; i = i + 1) begin
            status = $fscanf(file, " %f", periods[i]);
            if (status != 1 || periods[i] <= 0.0) begin
                $display("error: case %0s has no period for code %0d", name, i);
                $finish;
            end
            oscillator.periods[i] = periods[i];
        end
        return 1;
    endfunction

    task automatic fail(input string what);
        $display("fail %0s: %0s at %.0f ns", name, what, $realtime);
        failures = failures + 1;
    endtask

    // one search and its checks
    task automatic run_case();
        real deadline, found_error, best_error;
        integer found, cycle, rises;
        logic [4:0] held;

        // start at a random phase of the oscillator
        #(periods[MID_CODE] * fraction());
        @(negedge clk_ref);
        start = 1'b1;
        rises = done_rises;
        @(negedge clk_ref);
        start = 1'b0;
        if (done !== 1'b0)
            fail("done still high after start");
        if (trim !== MID_CODE)
            fail("search does not begin at mid code");

        deadline = $realtime + SEARCH_LIMIT;
        while (done !== 1'b1 && $realtime < deadline)
            @(negedge clk_ref);
        if (done !== 1'b1) begin
            fail("no done");
            rst_n = 1'b0;
            @(negedge clk_ref);
            rst_n = 1'b1;
            return;
        end

        // trim holds with done
        held = trim;
        for (cycle = 0; cycle < HOLD_CYCLES; cycle = cycle + 1) begin
            @(negedge clk_ref);
            if (trim !== held || done !== 1'b1) begin
                fail("trim or done moved after done");
                break;
            end
        end
        if (done_rises - rises != 1)
            fail($sformatf("done rose %0d times", done_rises - rises));

        found = held;
        found_error = error_of(found);
        best_error = error_of(expected);
        cases = cases + 1;
        if (found == expected) begin
            $display("case %0s code %0d expected %0d error_pct %.4f best_pct %.4f pass",
                     name, found, expected, 100.0 * found_error, 100.0 * best_error);
        end else if (found_error - best_error < RESOLUTION && best_error - found_error < RESOLUTION) begin
            $display("case %0s code %0d expected %0d error_pct %.4f best_pct %.4f tie",
                     name, found, expected, 100.0 * found_error, 100.0 * best_error);
            ties = ties + 1;
        end else begin
            $display("case %0s code %0d expected %0d error_pct %.4f best_pct %.4f fail",
                     name, found, expected, 100.0 * found_error, 100.0 * best_error);
            failures = failures + 1;
        end
    endtask

    // case sequence
    // Only the first search follows a reset, so every later case also checks that a second start
    // searches again from mid code.
    initial begin : search_cases
        string path;

        rst_n = 1'b0;
        if (!$value$plusargs("cases=%s", path)) begin
            $display("error: no +cases=FILE");
            $finish;
        end
        if ($value$plusargs("seed=%d", seed))
            ;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %0s", path);
            $finish;
        end
        if (!read_case()) begin
            $display("error: no case in %0s", path);
            $finish;
        end
        table_ready = 1'b1;

        repeat (8) @(negedge clk_ref);
        rst_n = 1'b1;
        for (int cycle = 0; cycle < START_CYCLES && osc !== 1'b1; cycle = cycle + 1)
            @(negedge clk_ref);
        if (osc !== 1'b1) begin
            $display("error: no oscillator edge in %0d reference cycles", START_CYCLES);
            $finish;
        end
        running = 1'b1;
        repeat (4) @(negedge clk_ref);

        do
            run_case();
        while (read_case());

        $display("cases = %0d", cases);
        $display("ties = %0d", ties);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
