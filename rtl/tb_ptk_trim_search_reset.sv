`timescale 1ns / 1fs
// Reset test of ptk_trim_search from an unknown power-up state

module tb_ptk_trim_search_reset;

    localparam real REF_PERIOD = 1.0e9 / 1048576.0;
    localparam real OSC_PERIOD = 1.0e9 / 32768.0;
    localparam int RESET_CYCLES = 8;
    localparam int RUN_CYCLES = 256;
    localparam int RERESET_CYCLES = 64;

    // Every instance powers up with its inputs unknown. Its start and oscillator then take the
    // scenario's levels (0, 1, toggling or unknown) from reset on.
    localparam int SCENARIOS = 6;
    localparam logic [1:0] RUNNING = 2'd0, LOW = 2'd1, HIGH = 2'd2, UNKNOWN = 2'd3;

    // scenario g in bits g
    localparam logic [2*SCENARIOS-1:0] OSC_MODE = {UNKNOWN, HIGH, LOW, UNKNOWN, RUNNING, RUNNING};
    localparam logic [SCENARIOS-1:0] START_LEVEL = 6'b001110;

    function automatic string name_of(input int index);
        case (index)
            0: return "osc_running";
            1: return "osc_running_start_high";
            2: return "osc_unknown_start_high";
            3: return "osc_still_low_start_high";
            4: return "osc_still_high";
            default: return "osc_unknown";
        endcase
    endfunction

    logic clk_ref;
    logic rst_n;
    logic powered = 1'b0;
    logic running_osc;
    logic [SCENARIOS-1:0] start;
    logic [SCENARIOS-1:0] osc;
    logic [4:0] trim [SCENARIOS];
    logic [SCENARIOS-1:0] done;

    integer unknown [SCENARIOS];
    integer samples = 0;
    integer total = 0;
    logic checking = 1'b0;

    genvar g;
    generate
        for (g = 0; g < SCENARIOS; g = g + 1) begin : scenario
            assign start[g] = powered ? START_LEVEL[g] : 1'bx;
            assign osc[g] = !powered ? 1'bx
                          : OSC_MODE[2*g +: 2] == RUNNING ? running_osc
                          : OSC_MODE[2*g +: 2] == LOW ? 1'b0
                          : OSC_MODE[2*g +: 2] == HIGH ? 1'b1 : 1'bx;

            ptk_trim_search dut (
                .clk_ref(clk_ref),
                .rst_n(rst_n),
                .start(start[g]),
                .osc(osc[g]),
                .trim(trim[g]),
                .done(done[g])
            );
        end
    endgenerate

    // clocks from power-up
    initial begin
        #(REF_PERIOD / 3.0);
        clk_ref = 1'b0;
        forever #(REF_PERIOD / 2.0) clk_ref = ~clk_ref;
    end

    initial begin
        #(OSC_PERIOD / 7.0);
        running_osc = 1'b0;
        forever #(OSC_PERIOD / 2.0) running_osc = ~running_osc;
    end

    // unknown output bits
    logic [5:0] outputs;

    always @(negedge clk_ref)
        if (checking) begin
            samples = samples + 1;
            for (int i = 0; i < SCENARIOS; i = i + 1) begin
                outputs = {trim[i], done[i]};
                for (int b = 0; b < 6; b = b + 1)
                    if ($isunknown(outputs[b])) begin
                        unknown[i] = unknown[i] + 1;
                        total = total + 1;
                    end
            end
        end

    // power-up, reset, release, and a second reset while searching
    initial begin
        for (int i = 0; i < SCENARIOS; i = i + 1)
            unknown[i] = 0;

        repeat (4) @(negedge clk_ref);
        powered = 1'b1;
        rst_n = 1'b0;
        @(negedge clk_ref);
        checking = 1'b1;
        repeat (RESET_CYCLES) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (RUN_CYCLES) @(negedge clk_ref);

        rst_n = 1'b0;
        repeat (4) @(negedge clk_ref);
        rst_n = 1'b1;
        repeat (RERESET_CYCLES) @(negedge clk_ref);
        checking = 1'b0;

        for (int i = 0; i < SCENARIOS; i = i + 1)
            $display("unknown %0s %0d", name_of(i), unknown[i]);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
