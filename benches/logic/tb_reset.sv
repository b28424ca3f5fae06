// Reset test of the band calibration

`timescale 1ns / 1ps

module tb_reset;

    localparam real REF_HALF_NS = 18.518518;
    localparam real DIV_HALF_NS = 14.0;
    localparam int HELD_CYCLES = 20;
    localparam int RUN_CYCLES = 2200;
    localparam int REPORTED = 5;
    localparam int STDERR = 32'h8000_0002;

    logic       ref_running = 1'b0, ref_toggle = 1'b0, ref_level = 1'bx;
    logic       div_running = 1'b0, div_toggle = 1'b0, div_level = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    wire        clk_ref = ref_running ? ref_toggle : ref_level;
    wire        clk_div = div_running ? div_toggle : div_level;
    wire  [2:0] band;
    wire        settle, done, fail;

    refosc_cal dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .start(start), .clk_div(clk_div),
        .band(band), .settle(settle), .done(done), .fail(fail)
    );

    int    unknowns = 0;
    int    scenario_unknowns;
    bit    watching = 1'b0;
    string scenario;

    always #(REF_HALF_NS) ref_toggle = ~ref_toggle;
    always #(DIV_HALF_NS) div_toggle = ~div_toggle;

    task automatic sample(input string where);
        if ((^{band, settle, done, fail}) === 1'bx) begin
            unknowns++;
            scenario_unknowns++;
            if (scenario_unknowns <= REPORTED)
                $fdisplay(STDERR, "FAIL %s, %s: band %b settle %b done %b fail %b",
                          scenario, where, band, settle, done, fail);
        end
    endtask

    // Sample every output change once its time step has settled.
    always @(band or settle or done or fail)
        if (watching)
            #0.001 sample("on a change");

    task automatic apply_reset(input string name);
        scenario = name;
        scenario_unknowns = 0;
        $fdisplay(STDERR, "reset: %s", name);
        rst_n = 1'b0;
        #0.001;
        watching = 1'b1;
        sample("as reset is applied");
    endtask

    task automatic hold_reset();
        for (int k = 0; k < HELD_CYCLES; k++) begin
            #(2 * REF_HALF_NS);
            sample("while reset is held");
        end
    endtask

    task automatic release_and_run();
        @(negedge ref_toggle);
        rst_n = 1'b1;
        #0.001 sample("at release");
        for (int k = 0; k < RUN_CYCLES; k++) begin
            @(negedge ref_toggle);
            sample("after release");
        end
        watching = 1'b0;
        if (scenario_unknowns == 0)
            $fdisplay(STDERR, "PASS %s: no unknown output, then band %0d settle %b done %b fail %b",
                      scenario, band, settle, done, fail);
        else
            $fdisplay(STDERR, "FAIL %s: %0d unknown samples", scenario, scenario_unknowns);
    endtask

    // Start is driven to a level before release in every case, because an unknown start
    // after release is an unknown request rather than a fault of the reset.
    initial begin
        // unknown start and clk_div, clk_ref running
        ref_running = 1'b1;
        #5.3;
        apply_reset("start and clk_div unknown, clk_ref running");
        hold_reset();
        start = 1'b0;
        div_running = 1'b1;
        release_and_run();

        // undriven start and clk_div, clk_ref stopped, so only the asynchronous reset acts
        ref_running = 1'b0;
        ref_level = 1'b0;
        div_running = 1'b0;
        div_level = 1'bz;
        start = 1'bz;
        #3.1;
        apply_reset("start and clk_div undriven, clk_ref stopped");
        hold_reset();
        ref_running = 1'b1;
        start = 1'b0;
        release_and_run();

        // unknown clk_ref, clk_div stuck high, start asserted through release
        ref_running = 1'b0;
        ref_level = 1'bx;
        div_level = 1'b1;
        start = 1'b1;
        #2.7;
        apply_reset("clk_ref unknown, clk_div stuck high, start asserted");
        hold_reset();
        ref_running = 1'b1;
        release_and_run();
        start = 1'b0;

        // reset during a window with every input unknown
        div_running = 1'b1;
        pulse_in_window();

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    // start a run, then reset it in its first window
    task automatic pulse_in_window();
        start = 1'b1;
        repeat (3) @(negedge ref_toggle);
        start = 1'b0;
        repeat (512 + 32 + 100) @(negedge ref_toggle);
        #4.9;
        start = 1'bx;
        div_running = 1'b0;
        div_level = 1'bx;
        ref_running = 1'b0;
        ref_level = 1'bx;
        apply_reset("reset in a window, every input unknown");
        hold_reset();
        ref_running = 1'b1;
        div_running = 1'b1;
        start = 1'b0;
        release_and_run();
    endtask

endmodule
