// Sequencer with a chosen power-up state

`timescale 1ns / 1ps

module exc_seq_powerup (
    input  logic clk,
    input  logic rst_n,
    output logic src_exc,
    output logic src_dump,
    output logic snk_exc,
    output logic snk_dump,
    output logic pol
);

    exc_seq sequencer (.*);

    // Every flip-flop at zero, with both switches of each mirror open
    initial begin
        force sequencer.reset_sync = 2'b00;
        force sequencer.count = 7'd0;
        force sequencer.parked = 1'b0;
        force sequencer.src_exc = 1'b0;
        force sequencer.src_dump = 1'b0;
        force sequencer.snk_exc = 1'b0;
        force sequencer.snk_dump = 1'b0;
        force sequencer.pol = 1'b0;
        #1;
        release sequencer.reset_sync;
        release sequencer.count;
        release sequencer.parked;
        release sequencer.src_exc;
        release sequencer.src_dump;
        release sequencer.snk_exc;
        release sequencer.snk_dump;
        release sequencer.pol;
    end

endmodule
