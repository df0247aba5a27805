`timescale 1ps / 1ps

module tb_sinc3_reset;

    localparam int PERIOD = 6250;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic [4:0] da = 'x;
    logic [4:0] db = 'x;
    logic signed [13:0] dout;
    logic valid;

    sinc3_dec dut (.clk(clk), .rst(rst), .da(da), .db(db), .dout(dout), .valid(valid));

    always #(PERIOD / 2) clk = ~clk;

    int seed = 7;
    int unknown_outputs = 0;
    int checks = 0;
    bit released = 0;

    // outputs are looked at in the middle of every cycle once reset has first been released
    always @(negedge clk) begin
        if (released) begin
            checks++;
            if ($isunknown(dout)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("%0t: dout is %b", $time, dout);
            end
            if ($isunknown(valid)) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("%0t: valid is %b", $time, valid);
            end
        end
    end

    // the samplers' state is unknown in reset, so the codes are x there
    task automatic cycle(bit reset);
        @(posedge clk);
        #400;
        rst <= reset;
        da <= reset ? 'x : 5'($random(seed));
        db <= reset ? 'x : 5'($random(seed));
    endtask

    initial begin
        cycle(1'b0);
        released = 1;
        repeat (57) cycle(1'b0);
        cycle(1'b1);
        repeat (64) cycle(1'b0);
        repeat (3) cycle(1'b1);
        repeat (40) cycle(1'b0);
        if (checks == 0)
            unknown_outputs++;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
