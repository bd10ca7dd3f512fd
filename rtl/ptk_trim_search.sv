// Trim search for the padtick oscillator, run at test against a 1.048576 MHz reference clock.
// Each window counts reference cycles over WINDOW oscillator cycles, so a code on target reads
// 32 WINDOW (2048 at the default 64).
// A successive-approximation pass sets the code from bit 4 down to bit 0 and keeps a bit while the
// oscillator still counts slow. A last window at the result is weighed against the count of the
// code above it by a serial multiply, and the code with the smaller frequency error is held with
// done.

module ptk_trim_search #(
    // Oscillator cycles a window, a power of two. 64 gives a count of 2048 and ties of two counts
    // in 2048; a shorter window trades resolution for time (8 in the co-simulation on transistors).
    parameter int WINDOW = 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [4:0] trim,
    output logic       done
);

    // count on target, and half of it: the weighing works on each count's excess over the half
    localparam int TARGET_COUNT = 32 * WINDOW;
    localparam int HALF_BITS = $clog2(TARGET_COUNT) - 1;
    // the count saturates at eight times the target, a code far below 1/8 of 32.768 kHz
    localparam int WIDTH = HALF_BITS + 4;
    // edges of a window, and of the weighing's HALF_BITS cycles, which outnumber a short window's
    localparam int EDGE_BITS = ($clog2(WINDOW) > $clog2(HALF_BITS) ? $clog2(WINDOW) : $clog2(HALF_BITS)) + 1;
    localparam int PRODUCT_BITS = WIDTH + HALF_BITS;

    localparam logic [WIDTH-1:0] TARGET = TARGET_COUNT;
    localparam logic [WIDTH-1:0] HALF = TARGET_COUNT / 2;

    // last oscillator edge of the window and of settling (2 cycles)
    localparam logic [EDGE_BITS-1:0] WINDOW_LAST = WINDOW - 1;
    localparam logic [EDGE_BITS-1:0] SETTLE_LAST = 1;
    localparam logic [4:0] MID_CODE = 5'd16;

    // serial multiply of the two counts' excess over the half, HALF_BITS bits of the upper one
    localparam logic [EDGE_BITS-1:0] WEIGH_LAST = HALF_BITS - 1;
    localparam logic [PRODUCT_BITS-1:0] WEIGH_LIMIT = 1 << (2 * HALF_BITS);

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WEIGHING, HOLD} state_t;

    state_t            state;
    logic              last_window;
    logic [2:0]        bit_index;
    logic [EDGE_BITS-1:0] edges;
    logic [WIDTH-1:0]  count;
    logic [HALF_BITS:0] upper_count;
    logic              upper_seen;

    // oscillator synchroniser and edge
    logic osc_meta, osc_sync, osc_last, osc_rise;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            osc_meta <= 1'b0;
            osc_sync <= 1'b0;
            osc_last <= 1'b0;
        end else begin
            osc_meta <= osc;
            osc_sync <= osc_meta;
            osc_last <= osc_sync;
        end

    assign osc_rise = osc_sync & ~osc_last;

    // The tester drives start on clk_ref, so it takes no synchroniser.
    logic start_last, start_rise;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n)
            start_last <= 1'b0;
        else
            start_last <= start;

    assign start_rise = start & ~start_last;

    // window end
    // The count also runs while settling. A stopped oscillator saturates it, and the window then
    // ends as a slow code instead of waiting for an edge.
    logic measuring, saturated, window_end;

    assign measuring = state == SETTLING || state == COUNTING;
    assign saturated = &count;
    assign window_end = measuring
                        && (saturated || (state == COUNTING && osc_rise && edges == WINDOW_LAST));

    // SAR decision
    logic       slow;
    logic [4:0] kept_code;

    assign slow = count >= TARGET;
    assign kept_code = slow ? trim : trim & ~(5'd1 << bit_index);

    // neighbour choice by frequency error
    // The upper code was rejected, so it counts below the target T. With the lower code at or above
    // T, |T/n - 1| is smaller for the upper code when T/2 (lower + upper) < lower * upper, that is
    // when (lower - T/2) (upper - T/2) > (T/2)^2 (2^20 at the default window). The upper excess fits
    // in HALF_BITS bits (ten), so the product is built by shift and add over as many cycles instead
    // of by a combinational multiplier.
    // A lower code that counts fast is held, because the code above it is faster still.
    logic               weigh;
    logic [WIDTH-1:0]   lower_excess;
    logic [WIDTH:0]     partial;
    logic [PRODUCT_BITS-1:0] product, product_next;
    logic               upper_better;

    assign weigh = upper_seen && slow && upper_count[HALF_BITS];
    assign lower_excess = count - HALF;
    assign partial = {1'b0, product[PRODUCT_BITS-1:HALF_BITS]} + (product[0] ? {1'b0, lower_excess} : '0);
    assign product_next = {partial, product[HALF_BITS-1:1]};
    assign upper_better = product_next > WEIGH_LIMIT;

    // search sequence
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            last_window <= 1'b0;
            bit_index <= 3'd4;
            edges <= '0;
            count <= '0;
            upper_count <= '0;
            upper_seen <= 1'b0;
            product <= '0;
            trim <= MID_CODE;
            done <= 1'b0;
        end else if (start_rise) begin
            state <= SETTLING;
            last_window <= 1'b0;
            bit_index <= 3'd4;
            edges <= '0;
            count <= '0;
            upper_seen <= 1'b0;
            trim <= MID_CODE;
            done <= 1'b0;
        end else if (window_end) begin
            edges <= '0;
            if (last_window) begin
                // the lower count stays in count while the product is built
                if (weigh) begin
                    state <= WEIGHING;
                    product <= {{WIDTH{1'b0}}, upper_count[HALF_BITS-1:0]};
                end else begin
                    state <= HOLD;
                    done <= 1'b1;
                end
            end else begin
                state <= SETTLING;
                count <= '0;

                // The latest rejected trial is always the result plus one. It counted below
                // the target, so HALF_BITS + 1 bits hold it.
                if (!slow) begin
                    upper_count <= count[HALF_BITS:0];
                    upper_seen <= 1'b1;
                end

                if (bit_index == 0) begin
                    last_window <= 1'b1;
                    trim <= kept_code;
                end else begin
                    bit_index <= bit_index - 1'b1;
                    trim <= kept_code | (5'd1 << (bit_index - 1'b1));
                end
            end
        end else if (state == WEIGHING) begin
            product <= product_next;
            if (edges == WEIGH_LAST) begin
                state <= HOLD;
                done <= 1'b1;
                if (upper_better)
                    trim <= trim + 1'b1;
            end else begin
                edges <= edges + 1'b1;
            end
        end else if (measuring) begin
            count <= count + 1'b1;
            if (osc_rise) begin
                if (state == SETTLING && edges == SETTLE_LAST) begin
                    state <= COUNTING;
                    edges <= '0;
                    count <= 1;
                end else begin
                    edges <= edges + 1'b1;
                end
            end
        end

endmodule
