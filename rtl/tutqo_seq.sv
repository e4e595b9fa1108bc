module tutqo_seq (
    input  logic clk,
    input  logic en,
    input  logic ready,
    output logic charge,
    output logic buf_en
);

    logic gated_clk;
    logic reset_meta, reset_n;
    logic ready_meta, ready_sync;
    logic [1:0] charge_timer;

    // clock gate
    // A plain AND is used rather than the latch gate, whose latch would toggle with the
    // running clock in power-down. When en rises with clk high it can pass one short pulse,
    // which the reset synchronizer absorbs.
    assign gated_clk = clk & en;

    // reset synchronizer
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // ready synchronizer
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end
    end

    // fast charge timer
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            charge_timer <= 2'b00;
            charge       <= 1'b1;
        end else begin
            charge_timer <= {charge_timer[0], 1'b1};
            charge       <= !charge_timer[1];
        end
    end

    // buffer enable
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            buf_en <= 1'b0;
        else if (!charge && ready_sync)
            buf_en <= 1'b1;
    end

endmodule
