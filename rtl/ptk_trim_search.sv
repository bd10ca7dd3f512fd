// Trim search for the padtick oscillator, run at test against a 1.048576 MHz reference clock.
// Each window counts reference cycles over 64 oscillator cycles, so a code on target reads 2048.
// A successive-approximation pass sets the code from bit 4 down to bit 0 and keeps a bit while the
// oscillator still counts slow. A last window at the result is weighed against the count of the
// code above it by a serial multiply, and the code with the smaller frequency error is held with
// done.

module ptk_trim_search (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [4:0] trim,
    output logic       done
);

    localparam int WIDTH = 14;
    localparam logic [WIDTH-1:0] TARGET = 14'd2048;

    // last oscillator edge of the window (64 cycles) and of settling (2 cycles)
    localparam logic [6:0] WINDOW_LAST = 7'd63;
    localparam logic [6:0] SETTLE_LAST = 7'd1;
    localparam logic [4:0] MID_CODE = 5'd16;

    // serial multiply of the two counts' excess over 1024, ten bits of the upper one
    localparam logic [6:0] WEIGH_LAST = 7'd9;
    localparam logic [23:0] WEIGH_LIMIT = 24'd1 << 20;

    typedef enum logic [2:0] {IDLE, SETTLING, COUNTING, WEIGHING, HOLD} state_t;

    state_t            state;
    logic              last_window;
    logic [2:0]        bit_index;
    logic [6:0]        edges;
    logic [WIDTH-1:0]  count;
    logic [10:0]       upper_count;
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
    // The upper code was rejected, so it counts below 2048. With the lower code at or above 2048,
    // |2048/n - 1| is smaller for the upper code when 1024 (lower + upper) < lower * upper, that is
    // when (lower - 1024) (upper - 1024) > 2^20. The upper excess fits in ten bits, so the product
    // is built by shift and add over ten cycles instead of by a combinational multiplier.
    // A lower code that counts fast is held, because the code above it is faster still.
    logic               weigh;
    logic [WIDTH-1:0]   lower_excess;
    logic [WIDTH:0]     partial;
    logic [23:0]        product, product_next;
    logic               upper_better;

    assign weigh = upper_seen && slow && upper_count[10];
    assign lower_excess = count - 14'd1024;
    assign partial = {1'b0, product[23:10]} + (product[0] ? {1'b0, lower_excess} : '0);
    assign product_next = {partial, product[9:1]};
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
                    product <= {14'b0, upper_count[9:0]};
                end else begin
                    state <= HOLD;
                    done <= 1'b1;
                end
            end else begin
                state <= SETTLING;
                count <= '0;

                // The latest rejected trial is always the result plus one. It counted below
                // 2048, so eleven bits hold it.
                if (!slow) begin
                    upper_count <= count[10:0];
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
