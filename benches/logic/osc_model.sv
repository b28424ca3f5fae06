// Oscillator and prescaler model

`timescale 1ns / 1fs

module osc_model (
    input  logic [2:0] band,
    input  logic       settle,
    output logic       clk_div
);

    `include "osc_table.svh"

    // gate displacement time constants with SETTLE asserted and released
    localparam real SETTLED_TAU_NS = 200.0;
    localparam real FREE_TAU_NS = 40000.0;

    real mhz [0:7];
    real displacement_mhz;
    real edge_ns;
    real half_ns;
    bit  running;

    // load one corner of the table
    task automatic use_corner(input int corner);
        for (int code = 0; code < 8; code++)
            mhz[code] = table_mhz(corner, code);
        running = 1'b1;
    endtask

    // run every band at one frequency
    task automatic use_frequency(input real value);
        for (int code = 0; code < 8; code++)
            mhz[code] = value;
        running = 1'b1;
    endtask

    task automatic set_code(input int code, input real value);
        mhz[code] = value;
    endtask

    task automatic stop();
        running = 1'b0;
    endtask

    // A VTUNE step couples through the varactors and moves their gates off their bias.
    task automatic step_vtune(input real shift_mhz);
        displacement_mhz = shift_mhz;
    endtask

    function automatic real frequency_mhz();
        return mhz[band] + displacement_mhz;
    endfunction

    // Place every edge from a running sum of half periods instead of delaying by each
    // rounded half period, so that rounding to the time step never adds up over a window.
    initial begin
        clk_div = 1'b0;
        displacement_mhz = 0.0;
        running = 1'b0;
        forever begin
            if (!running || $isunknown(band)) begin
                clk_div = 1'b0;
                @(band or running);
                edge_ns = $realtime;
            end else begin
                if (frequency_mhz() <= 0.0)
                    $fatal(1, "osc_model: band %0d runs at %f MHz", band, frequency_mhz());
                half_ns = 4000.0 / frequency_mhz();
                edge_ns = edge_ns + half_ns;
                #(edge_ns - $realtime);
                if (running)
                    clk_div = ~clk_div;
                displacement_mhz = displacement_mhz * $exp(-half_ns / (settle ? SETTLED_TAU_NS : FREE_TAU_NS));
            end
        end
    end

endmodule
