// Band calibration of refosc

module refosc_cal (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk_div,
    output logic [2:0] band,
    output logic       settle,
    output logic       done,
    output logic       fail
);

    localparam int HOLD_CYCLES = 512;
    localparam int REPIN_CYCLES = 32;
    localparam int WAIT_CYCLES = 32;
    localparam int WINDOW_CYCLES = 256;
    localparam int DRAIN_CYCLES = 8;
    localparam logic [9:0] TARGET = 10'd320;
    localparam logic [9:0] FULL = 10'd1023;
    // The band starts on the first trial code, so that the hold also covers its switch.
    localparam logic [2:0] FIRST_TRIAL = 3'd4;
    localparam logic [2:0] FAIL_BAND = 3'd3;

    typedef enum logic [2:0] {HOLD, PAUSE, COUNT, DRAIN, DECIDE, FINISHED} state_t;

    state_t     state;
    logic [8:0] timer;
    logic       reset_meta, reset_sync_n;
    logic       start_meta, start_sync, start_last, restart;
    logic       window, clear;
    logic       enable_meta, enable_div;
    logic [9:0] counter;
    logic       ack_meta, ack, seen;
    logic [9:0] count, count_low;
    logic [2:0] probe, code;
    logic       second;
    logic       repin;
    logic       finishing;
    logic       reached;
    logic [2:0] kept;
    logic [9:0] distance, distance_low;

    // release reset on clk_ref
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) {reset_meta, reset_sync_n} <= 2'b00;
        else {reset_meta, reset_sync_n} <= {1'b1, reset_meta};

    // synchronise start and take its rising edge
    always_ff @(posedge clk_ref or negedge reset_sync_n)
        if (!reset_sync_n) {start_meta, start_sync, start_last} <= 3'b000;
        else {start_meta, start_sync, start_last} <= {start, start_meta, start_sync};

    assign restart = start_sync && !start_last;

    // Count clk_div edges while the synchronised window is open. clear comes from a clk_ref
    // flop and is released one cycle before the window opens, while every flop here holds 0.
    always_ff @(posedge clk_div or posedge clear)
        if (clear) begin
            enable_meta <= 1'b0;
            enable_div <= 1'b0;
            counter <= '0;
        end else begin
            enable_meta <= window;
            enable_div <= enable_meta;
            if (enable_div && counter != FULL)
                counter <= counter + 1'b1;
        end

    // return the clk_div side's enable
    always_ff @(posedge clk_ref or negedge reset_sync_n)
        if (!reset_sync_n) {ack_meta, ack} <= 2'b00;
        else {ack_meta, ack} <= {enable_div, ack_meta};

    // compare the last count with the target
    assign reached = count >= TARGET;
    assign kept = reached ? band : code;
    assign distance = reached ? count - TARGET : TARGET - count;
    assign distance_low = count_low >= TARGET ? count_low - TARGET : TARGET - count_low;

    // sequence: hold, then a pause and a window for every code
    always_ff @(posedge clk_ref or negedge reset_sync_n)
        if (!reset_sync_n) begin
            state <= HOLD;
            timer <= '0;
            band <= FIRST_TRIAL;
            settle <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            window <= 1'b0;
            clear <= 1'b1;
            seen <= 1'b0;
            count <= '0;
            count_low <= '0;
            probe <= FIRST_TRIAL;
            code <= '0;
            second <= 1'b0;
            repin <= 1'b0;
            finishing <= 1'b0;
        end else if (restart) begin
            state <= HOLD;
            timer <= '0;
            band <= FIRST_TRIAL;
            settle <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            window <= 1'b0;
            clear <= 1'b1;
            seen <= 1'b0;
            count <= '0;
            count_low <= '0;
            probe <= FIRST_TRIAL;
            code <= '0;
            second <= 1'b0;
            repin <= 1'b0;
            finishing <= 1'b0;
        end else begin
            case (state)
                // The hold after a code change is shorter: the gates only need to shed the
                // step that the tank's common mode coupled onto them.
                HOLD:
                    if (timer == (repin ? 9'(REPIN_CYCLES - 1) : 9'(HOLD_CYCLES - 1))) begin
                        settle <= 1'b0;
                        timer <= '0;
                        state <= PAUSE;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                PAUSE: begin
                    if (timer == 9'(WAIT_CYCLES - 2) && !finishing)
                        clear <= 1'b0;
                    if (timer == 9'(WAIT_CYCLES - 1) && finishing) begin
                        done <= 1'b1;
                        state <= FINISHED;
                    end else if (timer == 9'(WAIT_CYCLES - 1)) begin
                        window <= 1'b1;
                        seen <= 1'b0;
                        timer <= '0;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNT: begin
                    if (ack)
                        seen <= 1'b1;
                    if (timer == 9'(WINDOW_CYCLES - 1)) begin
                        window <= 1'b0;
                        timer <= '0;
                        state <= DRAIN;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // The counter is read only once the returned enable has fallen, when its
                // bits have stopped. A clk_div side that never answered during the window, or
                // that does not stop within the drain time, fails the run.
                DRAIN:
                    if (!seen || (ack && timer == 9'(DRAIN_CYCLES - 1))) begin
                        band <= FAIL_BAND;
                        fail <= 1'b1;
                        done <= 1'b1;
                        clear <= 1'b1;
                        state <= FINISHED;
                    end else if (!ack) begin
                        count <= counter;
                        timer <= '0;
                        state <= DECIDE;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                DECIDE: begin
                    clear <= 1'b1;

                    // fail on a count at either end
                    if (count == '0 || count == FULL) begin
                        band <= FAIL_BAND;
                        fail <= 1'b1;
                        done <= 1'b1;
                        state <= FINISHED;

                    // search from the MSB
                    end else if (probe != '0) begin
                        code <= kept;
                        probe <= probe >> 1;
                        band <= kept | (probe >> 1);
                        settle <= 1'b1;
                        repin <= 1'b1;
                        state <= HOLD;

                    // measure the result and the next code up
                    end else if (!second) begin
                        count_low <= count;
                        if (band == 3'd7) begin
                            done <= 1'b1;
                            state <= FINISHED;
                        end else begin
                            band <= band + 1'b1;
                            second <= 1'b1;
                            settle <= 1'b1;
                            repin <= 1'b1;
                            state <= HOLD;
                        end

                    // keep the nearer, the lower on a tie, and re-pin the gates after a step back
                    end else if (distance >= distance_low) begin
                        band <= band - 1'b1;
                        settle <= 1'b1;
                        repin <= 1'b1;
                        finishing <= 1'b1;
                        state <= HOLD;
                    end else begin
                        done <= 1'b1;
                        state <= FINISHED;
                    end
                end

                default: ;
            endcase
        end

endmodule
