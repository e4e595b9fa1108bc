`timescale 1ns/1ps

module reset_test;

    logic clk = 1'b0;
    logic en;
    logic ready;
    wire  charge;
    wire  buf_en;

    int unknowns = 0;

    tutqo_seq dut (
        .clk   (clk),
        .en    (en),
        .ready (ready),
        .charge(charge),
        .buf_en(buf_en)
    );

    always #1.0 clk = ~clk;

    function automatic void count_outputs();
        if ($isunknown(charge))
            unknowns++;
        if ($isunknown(buf_en))
            unknowns++;
    endfunction

    task automatic sample(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #0.1 count_outputs();
            @(negedge clk);
            #0.1 count_outputs();
        end
    endtask

    initial begin
        // Drive en to x first so the registers start unknown and the step to 0 is an event.
        en    = 1'bx;
        ready = 1'b0;
        repeat (3) @(posedge clk);
        #0.3 en = 1'b0;

        // reset
        #0.05 count_outputs();
        sample(4);

        // synchronizer release and fast charge
        @(posedge clk);
        #0.5 en = 1'b1;
        sample(8);

        // run
        ready = 1'b1;
        sample(6);

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
