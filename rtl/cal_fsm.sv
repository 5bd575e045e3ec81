`timescale 1ns / 1ps

module cal_fsm (
    input  logic       clk,
    input  logic       por_n,
    input  logic       cmp,
    output logic       seat,
    output logic       cal,
    output logic [7:0] trima,
    output logic [7:0] trimb,
    output logic       rdy
);

    localparam int SettleCycles = 4;
    localparam int SwapCycles = 2;

    typedef enum logic [2:0] {
        Reset,
        Settle,
        SearchA,
        Swap,
        SearchB,
        SwapBack,
        Ready
    } state_t;

    state_t state;
    logic [1:0] release_sync;
    logic [2:0] count;
    logic [2:0] bit_index;
    logic sign_phase;
    logic [7:0] trim;

    // reset release
    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    wire reset_n = release_sync[1];

    // one decision a cycle: the sign at code zero, then magnitude bits MSB first,
    // each kept while the output keeps the polarity that chose the sign
    function automatic logic [7:0] decide(input logic [7:0] code, input logic phase,
                                          input logic [2:0] index, input logic result);
        logic [7:0] next;
        next = code;
        if (phase) begin
            next[7] = result;
            next[6] = 1'b1;
        end else begin
            if (result != code[7]) next[index] = 1'b0;
            if (index != 3'd0) next[index - 3'd1] = 1'b1;
        end
        return next;
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= Reset;
            count <= '0;
            bit_index <= 3'd6;
            sign_phase <= 1'b1;
            trim <= '0;
            trima <= '0;
            trimb <= '0;
        end else begin
            case (state)
                Reset: begin
                    state <= Settle;
                    count <= '0;
                end

                Settle: begin
                    count <= count + 3'd1;
                    if (count == SettleCycles - 1) begin
                        state <= SearchA;
                        sign_phase <= 1'b1;
                        bit_index <= 3'd6;
                    end
                end

                SearchA, SearchB: begin
                    trim <= decide(trim, sign_phase, bit_index, cmp);
                    if (state == SearchA) trima <= decide(trim, sign_phase, bit_index, cmp);
                    else trimb <= decide(trim, sign_phase, bit_index, cmp);
                    if (sign_phase) begin
                        sign_phase <= 1'b0;
                    end else if (bit_index == 3'd0) begin
                        if (state == SearchA) state <= Swap;
                        else state <= SwapBack;
                        count <= '0;
                        trim <= '0;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                    end
                end

                Swap: begin
                    count <= count + 3'd1;
                    if (count == SwapCycles - 1) begin
                        state <= SearchB;
                        sign_phase <= 1'b1;
                        bit_index <= 3'd6;
                    end
                end

                SwapBack: begin
                    count <= count + 3'd1;
                    if (count == SwapCycles - 1) state <= Ready;
                end

                default: state <= Ready;
            endcase
        end
    end

    // seat 0: op-amp B biases the core, A is searched or compares
    always_comb begin
        seat = (state == Swap) || (state == SearchB);
        cal = (state != SwapBack) && (state != Ready);
        rdy = (state == Ready);
    end

endmodule
