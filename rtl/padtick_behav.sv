// Behavioural model of the padtick macro for digital simulation, not synthesisable
`timescale 1ns / 1fs

// With VDD at 1 and VSS at 0 and EN high, OUT toggles at the period that the model's table at tt,
// 27 C, 1.2 V gives for the code on TRIM4..TRIM0. The first rising edge comes ENABLE_DELAY after
// EN rises, and OUT is low while EN is low. An unknown EN or a supply off gives OUT x, and so does
// an unknown code once the ring runs.

module padtick #(
    // EN rising to the first full-swing edge in ns: 185 us in the enable bench at tt, 27 C, 1.2 V,
    // code 16 (datasheet, Enable and start-up: make enable-plot on the cells and layout of
    // commit 02bd55d)
    parameter real ENABLE_DELAY = 185.0e3,
    // relative 1-sigma period jitter, and its seed
    parameter real JITTER = 0.0,
    parameter int SEED = 1
) (
    inout  wire VDD,
    inout  wire VSS,
    input  wire EN,
    input  wire TRIM4,
    input  wire TRIM3,
    input  wire TRIM2,
    input  wire TRIM1,
    input  wire TRIM0,
    output wire OUT
);

    `include "padtick_behav_table.svh"

    // Period by code in ns. The initial block fills only the entries that are still zero, so a
    // bench that writes a table of its own (padtick.periods[code]) wins whichever runs first at
    // time zero.
    real periods [0:31];

    initial
        for (int code = 0; code < 32; code = code + 1)
            if (periods[code] == 0.0)
                periods[code] = typical_period(code);

    wire [4:0] code = {TRIM4, TRIM3, TRIM2, TRIM1, TRIM0};
    logic out = 1'bx;
    integer seed = SEED;
    real period;

    assign OUT = out;

    // ring
    // TRIM is read at each rising edge, so a new code takes effect at the next period. The real
    // ring follows a code change smoothly, since IOSC changes and the stages' delays follow it.
    // An unknown code gives x until the code is known again, and the ring then restarts at once
    // from a rising edge, because its phase is lost.
    always begin : ring
        wait (VDD === 1'b1 && VSS === 1'b0 && EN === 1'b1);
        #(ENABLE_DELAY);
        forever begin
            if ($isunknown(code)) begin
                out = 1'bx;
                wait (!$isunknown(code));
            end

            period = periods[code];
            if (!(period > 0.0))
                $fatal(1, "padtick: period %g ns at code %0d", period, code);
            if (JITTER != 0.0)
                period = period * (1.0 + JITTER * $dist_normal(seed, 0, 1000000) / 1.0e6);

            out = 1'b1;
            #(period / 2.0);
            out = 1'b0;
            #(period / 2.0);
        end
    end

    // supplies and enable
    // Every change of VDD, VSS or EN stops the ring, so EN falling takes OUT low at once and a high
    // pulse cut short adds no rising edge. The level is set before the wait, so a value given at
    // time zero is never missed.
    initial
        forever begin
            disable ring;
            if (VDD === 1'b1 && VSS === 1'b0 && (EN === 1'b0 || EN === 1'b1))
                out = 1'b0;
            else
                out = 1'bx;
            @(VDD, VSS, EN);
        end

endmodule
