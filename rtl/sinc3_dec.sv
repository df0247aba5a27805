module sinc3_dec (
    input  logic               clk,
    input  logic               rst,
    input  logic [4:0]         da,
    input  logic [4:0]         db,
    output logic signed [13:0] dout,
    output logic               valid
);

    localparam int RATIO = 10;
    localparam int WIDTH = 14;

    // da and db change just after the rising edge, so they are taken on the falling edge
    logic [4:0] sample_a;
    logic [4:0] sample_b;

    always_ff @(negedge clk) begin
        if (rst) begin
            sample_a <= '0;
            sample_b <= '0;
        end else begin
            sample_a <= da;
            sample_b <= db;
        end
    end

    // signed code, registered on the rising edge
    logic [2:0] count_a;
    logic [2:0] count_b;
    logic signed [3:0] code;

    always_comb begin
        count_a = '0;
        count_b = '0;
        for (int i = 0; i < 5; i++) begin
            count_a = count_a + 3'(sample_a[i]);
            count_b = count_b + 3'(sample_b[i]);
        end
    end

    always_ff @(posedge clk) begin
        if (rst)
            code <= '0;
        else
            code <= 4'(count_b) - 4'(count_a);
    end

    // integrators, modulo 2^14
    logic signed [WIDTH-1:0] integ1;
    logic signed [WIDTH-1:0] integ2;
    logic signed [WIDTH-1:0] integ3;

    always_ff @(posedge clk) begin
        if (rst) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + WIDTH'(code);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // decimation phase
    // phase is the index of the code that enters the code register at the next edge, and
    // mark follows that code to integ3 and then through the three combs
    logic [3:0] phase;
    logic [5:0] mark;

    always_ff @(posedge clk) begin
        if (rst) begin
            phase <= '0;
            mark  <= '0;
        end else begin
            phase <= (phase == 4'(RATIO - 1)) ? 4'd0 : phase + 4'd1;
            mark  <= {mark[4:0], phase == 4'(RATIO - 1)};
        end
    end

    // combs at the output rate, one per cycle
    logic signed [WIDTH-1:0] delay1;
    logic signed [WIDTH-1:0] delay2;
    logic signed [WIDTH-1:0] delay3;
    logic signed [WIDTH-1:0] comb1;
    logic signed [WIDTH-1:0] comb2;

    always_ff @(posedge clk) begin
        if (rst) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            comb1  <= '0;
            comb2  <= '0;
            dout   <= '0;
            valid  <= 1'b0;
        end else begin
            if (mark[3]) begin
                comb1  <= integ3 - delay1;
                delay1 <= integ3;
            end
            if (mark[4]) begin
                comb2  <= comb1 - delay2;
                delay2 <= comb1;
            end
            if (mark[5]) begin
                dout   <= comb2 - delay3;
                delay3 <= comb2;
            end
            valid <= mark[5];
        end
    end

endmodule
