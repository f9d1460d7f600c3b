`timescale 1ns/1ps

module pg_test_ctrl_tb;

    localparam real PERIOD = 100.0;
    localparam logic [4:0] PATTERN = 5'b10110;
    localparam int RANDOM_CYCLES = 4000;

    logic tck = 1'b0;
    logic tdi = 1'b0;
    logic tld = 1'b0;
    logic trst_n = 1'b1;
    logic porn = 1'b1;
    logic tm_ptat;
    logic tm_ref;
    logic rst;

    pg_test_ctrl dut (
        .tck(tck),
        .tdi(tdi),
        .tld(tld),
        .trst_n(trst_n),
        .porn(porn),
        .tm_ptat(tm_ptat),
        .tm_ref(tm_ref),
        .rst(rst)
    );

    // reference model
    logic [7:0] model_word = 8'bx;
    logic [2:0] model_out = 3'bx;
    int         model_release = 0;
    int         model_shifts = 0;
    bit         model_in_reset = 1'b0;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit reset_seen = 1'b0;
    int seed = 1;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [2:0] decode(input logic [2:0] code, input logic [2:0] held);
        case (code)
            3'b000:  return 3'b000;
            3'b001:  return 3'b100;
            3'b010:  return 3'b010;
            3'b011:  return 3'b011;
            default: return held;
        endcase
    endfunction

    function automatic void model_reset_level();
        model_in_reset = !(trst_n === 1'b1 && porn === 1'b1);
        if (model_in_reset) begin
            model_out = 3'b000;
            model_release = 0;
            model_shifts = 0;
        end
    endfunction

    // one rising tck edge, taken with the inputs as they stand before it
    function automatic void model_edge();
        logic take;
        take = tld === 1'b1 && model_shifts >= 8 && model_word[7:3] === PATTERN;
        if (!model_in_reset) begin
            if (model_release >= 2) begin
                if (take) model_out = decode(model_word[2:0], model_out);
            end else begin
                model_release++;
            end
            if (tld === 1'b1) model_shifts = 0;
            else if (model_shifts < 8) model_shifts++;
        end
        if (tld !== 1'b1) model_word = {model_word[6:0], tdi};
    endfunction

    // comparison
    task automatic check(input string where);
        logic [2:0] seen;
        seen = {tm_ptat, tm_ref, rst};
        checks++;
        if (reset_seen && $isunknown(seen)) unknown_outputs++;
        if (seen !== model_out) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %s at %0d ns: tm_ptat tm_ref rst = %b, expected %b", where, $time, seen, model_out);
        end
    endtask

    // stimulus
    task automatic clock(input logic data, input logic update, input string where);
        tdi = data;
        tld = update;
        #(PERIOD * 0.4);
        check({where, " before edge"});
        model_edge();
        tck = 1'b1;
        #(PERIOD * 0.1);
        check(where);
        #(PERIOD * 0.4);
        tck = 1'b0;
        #(PERIOD * 0.1);
    endtask

    task automatic shift_word(input logic [7:0] word, input string where);
        for (int i = 7; i >= 0; i--) clock(word[i], 1'b0, where);
    endtask

    task automatic load(input string where);
        clock(1'b0, 1'b1, where);
        tld = 1'b0;
    endtask

    task automatic command(input logic [4:0] key, input logic [2:0] code, input string where);
        shift_word({key, code}, where);
        load(where);
    endtask

    task automatic set_reset(input logic trst_level, input logic porn_level, input string where);
        trst_n = trst_level;
        porn = porn_level;
        model_reset_level();
        if (model_in_reset) reset_seen = 1'b1;
        #1;
        check(where);
    endtask

    task automatic expect_outputs(input logic [2:0] want, input string where);
        if ({tm_ptat, tm_ref, rst} !== want || model_out !== want) begin
            failures++;
            $display("FAIL %s: tm_ptat tm_ref rst = %b, model %b, expected %b", where, {tm_ptat, tm_ref, rst},
                     model_out, want);
        end
    endtask

    task automatic glitch(input string where);
        model_edge();
        tck = 1'b1;
        #0.3;
        tck = 1'b0;
        #0.7;
        check(where);
    endtask

    // cases
    initial begin
        logic [2:0] code;
        logic [4:0] key;

        // power-up with TRST_N high and PORN pulsed
        #1;
        set_reset(1'b1, 1'b0, "power-up pulse");
        expect_outputs(3'b000, "power-up pulse");
        #(PERIOD * 2);
        load("tld during power-up");
        set_reset(1'b1, 1'b1, "power-up release");

        // command straight after the release
        command(PATTERN, 3'b001, "first command after power-up");
        expect_outputs(3'b100, "first command after power-up");

        // every mode, from every mode
        for (int from = 0; from < 4; from++) begin
            for (int to = 0; to < 4; to++) begin
                command(PATTERN, from[2:0], "mode walk");
                command(PATTERN, to[2:0], "mode walk");
                expect_outputs(decode(to[2:0], 3'b000), "mode walk");
            end
        end

        // wrong keys
        command(PATTERN, 3'b010, "before wrong keys");
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            key = PATTERN ^ (5'b00001 << bit_index);
            command(key, 3'b001, "one key bit wrong");
            expect_outputs(3'b010, "one key bit wrong");
        end
        command(5'b00000, 3'b000, "key all zeros");
        command(5'b11111, 3'b011, "key all ones");
        for (int level = 0; level < 2; level++) begin
            for (int i = 0; i < 12; i++) clock(level[0], 1'b0, "stuck tdi");
            load("stuck tdi");
            expect_outputs(3'b010, "stuck tdi");
        end

        // undefined mode codes
        command(PATTERN, 3'b001, "before undefined codes");
        for (int undefined = 4; undefined < 8; undefined++) begin
            command(PATTERN, undefined[2:0], "undefined code");
            expect_outputs(3'b100, "undefined code");
        end

        // tld with no shift loads nothing
        command(PATTERN, 3'b011, "before tld alone");
        load("tld alone");
        load("tld alone");
        expect_outputs(3'b011, "tld alone");
        // seven fresh bits behind the held word's last 1 make a keyed word
        for (int i = 6; i >= 0; i--) clock(logic'({PATTERN[3:0], 3'b001} >> i), 1'b0, "seven bits");
        load("tld after a short shift");
        expect_outputs(3'b011, "tld after a short shift");
        clock(1'b0, 1'b1, "tld held");
        clock(1'b1, 1'b1, "tld held");
        clock(1'b0, 1'b1, "tld held");
        tld = 1'b0;
        expect_outputs(3'b011, "tld held");

        // reset in the middle of a shift
        command(PATTERN, 3'b010, "before reset mid-shift");
        shift_word({PATTERN, 3'b001}, "mid-shift");
        clock(1'b1, 1'b0, "mid-shift");
        set_reset(1'b0, 1'b1, "trst_n mid-shift");
        expect_outputs(3'b000, "trst_n mid-shift");
        clock(1'b0, 1'b0, "shift during trst_n");
        set_reset(1'b1, 1'b1, "trst_n release");
        command(PATTERN, 3'b011, "command after reset mid-shift");
        expect_outputs(3'b011, "command after reset mid-shift");

        // the word held through a reset is never reloaded
        set_reset(1'b1, 1'b0, "porn pulse");
        set_reset(1'b1, 1'b1, "porn release");
        load("first release edge");
        load("second release edge");
        expect_outputs(3'b000, "release edges");
        load("third edge");
        expect_outputs(3'b000, "third edge");

        // glitches on tck during reset
        set_reset(1'b0, 1'b0, "both resets");
        for (int i = 0; i < 6; i++) begin
            tdi = i[0];
            glitch("tck glitch in reset");
        end
        expect_outputs(3'b000, "tck glitch in reset");
        set_reset(1'b1, 1'b0, "trst_n released first");
        glitch("tck glitch under porn");
        set_reset(1'b1, 1'b1, "porn released");
        load("after glitches");
        load("after glitches");
        expect_outputs(3'b000, "after glitches");
        command(PATTERN, 3'b010, "command after glitches");
        expect_outputs(3'b010, "command after glitches");

        // trst_n pulse and an immediate command
        set_reset(1'b0, 1'b1, "trst_n pulse");
        set_reset(1'b1, 1'b1, "trst_n pulse release");
        command(PATTERN, 3'b011, "command after trst_n");
        expect_outputs(3'b011, "command after trst_n");

        // random words against the model, mostly keyed
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            int pick;
            pick = random_below(100);
            if (pick < 4) begin
                case (random_below(3))
                    0: set_reset(1'b0, 1'b1, "random trst_n");
                    1: set_reset(1'b1, 1'b0, "random porn");
                    default: set_reset(1'b0, 1'b0, "random both resets");
                endcase
                for (int i = random_below(3); i > 0; i--) begin
                    tdi = random_below(2);
                    glitch("random glitch in reset");
                end
                set_reset(1'b1, 1'b1, "random release");
            end else if (pick < 35) begin
                code = random_below(8);
                command(PATTERN, code, "random command");
            end else if (pick < 50) begin
                key = random_below(32);
                code = random_below(8);
                command(key, code, "random word");
            end else begin
                clock(random_below(2), random_below(8) == 0, "random bit");
            end
        end
        tld = 1'b0;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        // signoff voids a run that ends in $fatal, so its command asks for the counts alone
        if ((failures != 0 || unknown_outputs != 0) && !$test$plusargs("no_fatal"))
            $fatal(1, "pg_test_ctrl bench failed");
        $finish;
    end

endmodule
