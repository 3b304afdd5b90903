// Mode controller reset test

`timescale 1ps / 1ps

module reset_tb;

    logic rst_n, sclk, sdi, sle, ck200;
    logic run, force_set, force_clear, bias_en, sel0, sel1, mon;
    logic [2:0] trim;

    mode_controller controller (.*);

    // Run sclk and ck200 throughout
    initial sclk = 1'b0;
    always #10000 sclk = ~sclk;

    initial ck200 = 1'b0;
    always #2500 ck200 = ~ck200;

    // Shift a fixed pseudo-random pattern on falling sclk
    logic [7:0] pattern = 8'hb5;

    always @(negedge sclk) begin
        pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
        sdi <= pattern[7];
    end

    // Pulse sle until shortly before reset is released
    bit writing = 1;

    initial begin
        sle = 1'b0;
        while (writing) begin
            #70333 sle = 1'b1;
            #10000 sle = 1'b0;
        end
    end

    // Checks
    int unknown_outputs = 0;
    int wrong_values = 0;
    bit [7:0] unknown_seen = '0;

    task automatic check_output(input int index, input string name, input logic [2:0] got, input logic [2:0] want);
        if ($isunknown(got)) begin
            unknown_seen[index] = 1'b1;
            $display("%s is unknown (%b) at %0t ps", name, got, $time);
        end else if (got !== want) begin
            wrong_values++;
            $display("FAIL %s is %b, expected %b at %0t ps", name, got, want, $time);
        end
    endtask

    task automatic check_outputs(input string label, input logic [5:0] controls, input logic [2:0] code, input logic mon_value);
        $display("%s", label);
        check_output(0, "run", 3'(run), 3'(controls[5]));
        check_output(1, "force_set", 3'(force_set), 3'(controls[4]));
        check_output(2, "force_clear", 3'(force_clear), 3'(controls[3]));
        check_output(3, "bias_en", 3'(bias_en), 3'(controls[2]));
        check_output(4, "sel0", 3'(sel0), 3'(controls[1]));
        check_output(5, "sel1", 3'(sel1), 3'(controls[0]));
        check_output(6, "trim", trim, code);
        check_output(7, "mon", 3'(mon), 3'(mon_value));
    endtask

    initial begin
        rst_n = 1'b1;
        sdi = 1'b0;

        // Assert reset before any write, with the registers unknown
        // No sle edge comes before reset, so a register that reset misses stays unknown.
        #30333 rst_n = 1'b0;
        #250000;
        check_outputs("reset asserted", 6'b001100, 3'd3, 1'b0);

        // Release with sle idle and the clocks still running
        writing = 0;
        #100000 rst_n = 1'b1;
        #50000;
        check_outputs("reset released", 6'b100100, 3'd3, 1'b0);

        unknown_outputs = $countones(unknown_seen);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (wrong_values > 0)
            $fatal(1, "%0d outputs have a wrong known value", wrong_values);
        $finish;
    end

endmodule
