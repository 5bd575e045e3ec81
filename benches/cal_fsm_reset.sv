`timescale 1ns / 1ps

module cal_fsm_reset;

    localparam int Period = 10_000;
    localparam int Releases = Period + 1;
    localparam int ReadyEdges = 27;

    logic clk = 1'b0;
    logic por_n;
    logic cmp = 1'b0;
    logic seat;
    logic cal;
    logic rdy;
    logic [7:0] trima;
    logic [7:0] trimb;
    wire [18:0] outputs = {trimb, trima, rdy, cal, seat};

    cal_fsm dut (
        .clk(clk),
        .por_n(por_n),
        .cmp(cmp),
        .seat(seat),
        .cal(cal),
        .trima(trima),
        .trimb(trimb),
        .rdy(rdy)
    );

    always #(Period / 2) clk = !clk;

    // comparator output moving between CLK edges
    logic [15:0] pattern = 16'h5a3c;
    initial begin
        #(Period / 4);
        forever begin
            pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            cmp = pattern[0];
            #(Period / 2);
        end
    end

    int unknown = 0;
    int late = 0;
    logic counting = 1'b0;

    function automatic int unknown_bits(logic [18:0] value);
        int count = 0;
        for (int index = 0; index < 19; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
        return count;
    endfunction

    always @(outputs) if (counting) unknown += unknown_bits(outputs);
    always @(clk) if (counting) #1 unknown += unknown_bits(outputs);

    // POR_N is unknown until the supply comes up, and the flops start unknown. Each release then
    // comes one nanosecond later than the last, over one CLK period around a rising edge, after
    // two cycles of POR_N low.
    initial begin
        time edge_time;
        time released;
        int edges;
        #1 por_n = 1'b0;
        #1 counting = 1'b1;
        for (int point = 0; point < Releases; point++) begin
            por_n = 1'b0;
            repeat (3) @(posedge clk);
            edge_time = $time;
            #(Period / 2 + point);
            por_n = 1'b1;
            released = $time;

            // RDY comes on the 27th rising edge after the release, or on the 26th when the release
            // meets an edge
            edges = 0;
            while (!rdy && edges < ReadyEdges + 1) begin
                @(posedge clk);
                edges++;
                #1;
            end
            if (!(edges == ReadyEdges || (released == edge_time + Period && edges == ReadyEdges - 1))) begin
                if (late < 10)
                    $display("release %0d ns after a rising edge: RDY after %0d edges", released - edge_time,
                             edges);
                late++;
            end
            @(negedge clk);
        end

        if (late > 0) begin
            $display("reset test: %0d releases without RDY on time", late);
            $fatal(1);
        end
        $display("reset test: %0d releases, %0d to %0d ns around a CLK rising edge", Releases, -Period / 2,
                 Period / 2);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
