`timescale 1ns / 1fs
// Trim-search logic inside ngspice (d_cosim) against the oscillator on transistors

module tb_ptk_trim_cosim #(
    parameter int WINDOW = 64
) (
    input  wire       osc,
    output wire [4:0] trim,
    output wire       done
);

    localparam real REF_PERIOD = 1.0e9 / 1048576.0;
    // ngspice's operating point sees these outputs at zero, so the oscillator starts at code 0
    // and reset puts code 16 on its pins at once. The start waits 64 reference cycles (two
    // oscillator periods), so that the first window's settling does not also carry that step.
    localparam int RESET_CYCLES = 8;
    localparam int START_CYCLES = 56;

    logic clk_ref = 1'b0;
    logic rst_n;
    logic start = 1'b0;

    ptk_trim_search #(.WINDOW(WINDOW)) dut (
        .clk_ref(clk_ref),
        .rst_n(rst_n),
        .start(start),
        .osc(osc),
        .trim(trim),
        .done(done)
    );

    // reference clock
    always #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;

    // reset, then one start pulse on the clock's falling edge, as a tester drives it
    initial begin
        rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (START_CYCLES) @(negedge clk_ref);
        $display("search start %.3f ns window %0d", $realtime, WINDOW);
        start = 1'b1;
        @(negedge clk_ref);
        start = 1'b0;
    end

    // A window ends on the clock edge that sees window_end, so the code and count printed are
    // those the search then decides on.
    always @(posedge clk_ref)
        if (dut.window_end)
            $display("search window %.3f ns code %0d count %0d", $realtime, dut.trim, dut.count);

    always @(posedge done)
        $display("search done %.3f ns code %0d", $realtime, trim);

endmodule
