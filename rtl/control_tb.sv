`timescale 1ns / 1ps

module control_tb;

    parameter int HOLD_CYCLES = 2;
    parameter int SETTLE_CYCLES = 2;
    parameter int RANDOM_CYCLES = 20000;
    parameter int SEED = 7411;

    localparam real PERIOD = 20.0;
    localparam real CHECK_AT = 5.0;
    localparam real SETTLE_NS = 2.0;
    localparam int MAX_CANDIDATES = 16;
    localparam int SEQUENCE_EDGES = HOLD_CYCLES + SETTLE_CYCLES;

    // inputs sampled within this distance of a clock edge may be taken either way
    localparam real WINDOW = 1.0;

    logic clk = 1'b0;
    logic rst_n;
    logic div4 = 1'b0;
    wire lo_hold, pre_on, mux_div2, mux_div4;

    control dut (
        .clk(clk),
        .rst_n(rst_n),
        .div4(div4),
        .lo_hold(lo_hold),
        .pre_on(pre_on),
        .mux_div2(mux_div2),
        .mux_div4(mux_div4)
    );

    integer failures = 0;
    integer checks = 0;
    integer cases_done = 0;
    integer sequences = 0;
    integer edge_count = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL %0.3f ns %s: %s", $realtime, case_name, message);
    endtask

    // clock
    real last_posedge = -1.0e9;

    initial begin
        forever begin
            #(PERIOD / 2.0);
            last_posedge = $realtime;
            edge_count = edge_count + 1;
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
        end
    end

    // input history
    real div4_changed_at = -1.0e9;
    logic div4_before = 1'b0;
    real reset_fell_at = 0.0;
    real reset_rose_at = -1.0e9;

    task automatic set_div4(input logic value);
        if (value !== div4) begin
            div4_before = div4;
            div4_changed_at = $realtime;
            div4 = value;
        end
    endtask

    task automatic set_reset(input logic active);
        if (active && rst_n) begin
            reset_fell_at = $realtime;
            rst_n = 1'b0;
        end else if (!active && !rst_n) begin
            reset_rose_at = $realtime;
            rst_n = 1'b1;
        end
    endtask

    // reference model
    //   age: edges with rst_n high since the last reset, up to 2
    //   seen: div4 samples of the last two edges
    //   step: 0 idle, else edges since the sequence began
    integer model_count;
    integer model_age[0:MAX_CANDIDATES-1];
    integer model_seen_new[0:MAX_CANDIDATES-1];
    integer model_seen_old[0:MAX_CANDIDATES-1];
    integer model_applied[0:MAX_CANDIDATES-1];
    integer model_step[0:MAX_CANDIDATES-1];

    integer next_count;
    integer next_age[0:MAX_CANDIDATES-1];
    integer next_seen_new[0:MAX_CANDIDATES-1];
    integer next_seen_old[0:MAX_CANDIDATES-1];
    integer next_applied[0:MAX_CANDIDATES-1];
    integer next_step[0:MAX_CANDIDATES-1];

    task automatic model_reset();
        model_count = 1;
        model_age[0] = 0;
        model_seen_new[0] = 0;
        model_seen_old[0] = 0;
        model_applied[0] = 0;
        model_step[0] = 0;
    endtask

    function automatic logic [3:0] model_outputs(input integer index);
        logic idle;
        idle = (model_step[index] == 0);
        // {lo_hold, pre_on, mux_div2, mux_div4}
        model_outputs = {!idle, model_applied[index] == 1,
                         idle && model_applied[index] == 0, idle && model_applied[index] == 1};
    endfunction

    task automatic add_candidate(input integer age, input integer seen_new, input integer seen_old,
                                 input integer applied, input integer step);
        integer i;
        for (i = 0; i < next_count; i = i + 1)
            if (next_age[i] == age && next_seen_new[i] == seen_new && next_seen_old[i] == seen_old
                && next_applied[i] == applied && next_step[i] == step)
                return;
        if (next_count == MAX_CANDIDATES) begin
            fail("reference model ran out of candidate states");
            return;
        end
        next_age[next_count] = age;
        next_seen_new[next_count] = seen_new;
        next_seen_old[next_count] = seen_old;
        next_applied[next_count] = applied;
        next_step[next_count] = step;
        next_count = next_count + 1;
    endtask

    task automatic model_edge(input integer div4_low, input integer div4_high,
                              input integer reset_low, input integer reset_high);
        integer i, d, r, age, seen_new, seen_old, applied, step;
        next_count = 0;
        for (i = 0; i < model_count; i = i + 1)
            for (d = div4_low; d <= div4_high; d = d + 1)
                for (r = reset_low; r <= reset_high; r = r + 1) begin
                    age = model_age[i];
                    seen_new = model_seen_new[i];
                    seen_old = model_seen_old[i];
                    applied = model_applied[i];
                    step = model_step[i];
                    if (age == 2) begin
                        if (step == 0) begin
                            if (seen_old != applied)
                                step = 1;
                        end else begin
                            step = step + 1;
                            if (step == HOLD_CYCLES + 1)
                                applied = 1 - applied;
                            if (step == SEQUENCE_EDGES + 1)
                                step = 0;
                        end
                        seen_old = seen_new;
                        seen_new = d;
                    end
                    if (r == 1 && age < 2)
                        age = age + 1;
                    add_candidate(age, seen_new, seen_old, applied, step);
                end
        model_count = next_count;
        for (i = 0; i < next_count; i = i + 1) begin
            model_age[i] = next_age[i];
            model_seen_new[i] = next_seen_new[i];
            model_seen_old[i] = next_seen_old[i];
            model_applied[i] = next_applied[i];
            model_step[i] = next_step[i];
        end
    endtask

    // output codes that some candidate allows, one bit a code
    function automatic logic [15:0] model_allows();
        integer i;
        model_allows = '0;
        for (i = 0; i < model_count; i = i + 1)
            model_allows[model_outputs(i)] = 1'b1;
    endfunction

    task automatic expect_allowed(input logic [15:0] want, input string what);
        checks = checks + 1;
        if (model_allows() !== want)
            fail($sformatf("model allows codes %h %s, expected %h", model_allows(), what, want));
    endtask

    // keep the candidates that match the outputs; on a mismatch keep them all
    task automatic compare_outputs(input string where);
        logic [3:0] seen;
        integer i, kept;
        seen = {lo_hold, pre_on, mux_div2, mux_div4};
        checks = checks + 1;
        if ($isunknown(seen)) begin
            fail($sformatf("%s: unknown output lo_hold=%b pre_on=%b mux_div2=%b mux_div4=%b",
                           where, lo_hold, pre_on, mux_div2, mux_div4));
            return;
        end
        kept = 0;
        for (i = 0; i < model_count; i = i + 1)
            if (model_outputs(i) === seen) begin
                model_age[kept] = model_age[i];
                model_seen_new[kept] = model_seen_new[i];
                model_seen_old[kept] = model_seen_old[i];
                model_applied[kept] = model_applied[i];
                model_step[kept] = model_step[i];
                kept = kept + 1;
            end
        if (kept == 0)
            fail($sformatf("%s: outputs {lo_hold,pre_on,mux_div2,mux_div4}=%b, model allows %b",
                           where, seen, model_outputs(0)));
        else
            model_count = kept;
    endtask

    // edge processing, after the window has closed
    always @(posedge clk) begin : edge_process
        real edge_time;
        logic div4_early, reset_early;
        integer div4_low, div4_high, reset_low, reset_high;
        edge_time = $realtime;
        #(WINDOW);
        if (rst_n === 1'b1 && reset_fell_at < edge_time - WINDOW) begin
            div4_early = (div4_changed_at > edge_time - WINDOW) ? div4_before : div4;
            div4_low = (div4_early < div4) ? div4_early : div4;
            div4_high = (div4_early > div4) ? div4_early : div4;
            reset_early = (reset_rose_at > edge_time - WINDOW) ? 1'b0 : 1'b1;
            reset_low = reset_early;
            reset_high = 1;
            model_edge(div4_low, div4_high, reset_low, reset_high);
        end
        #(CHECK_AT - WINDOW);
        compare_outputs($sformatf("edge %0d", edge_count));
        check_protocol();
    end

    // reset asserts at once
    always @(negedge rst_n) begin
        model_reset();
        #(WINDOW);
        if (!rst_n)
            compare_outputs("just after reset asserted");
    end

    // sequence seen from the outputs alone
    logic [3:0] protocol_last = 4'b0110;
    real protocol_reset_seen = 0.0;
    integer protocol_edges = -1;
    logic protocol_from;

    task automatic check_protocol();
        logic hold_now, pre_now, div2_now, div4_now, hold_last, pre_last;
        {hold_now, pre_now, div2_now, div4_now} = {lo_hold, pre_on, mux_div2, mux_div4};
        {hold_last, pre_last} = protocol_last[3:2];
        if (reset_fell_at > protocol_reset_seen || !rst_n) begin
            protocol_reset_seen = reset_fell_at;
            protocol_edges = -1;
        end else if ($isunknown({hold_now, pre_now, div2_now, div4_now})) begin
            protocol_edges = -1;
        end else if (protocol_edges < 0 && !hold_last && hold_now) begin
            protocol_edges = 0;
            protocol_from = pre_last;
            if (div2_now || div4_now)
                fail("a mux enable stayed high as lo_hold rose");
            if (pre_now != pre_last)
                fail("pre_on moved as lo_hold rose");
        end else if (protocol_edges >= 0) begin
            protocol_edges = protocol_edges + 1;
            if (div2_now && div4_now)
                fail("both mux enables high");
            if (protocol_edges < SEQUENCE_EDGES) begin
                if (!hold_now)
                    fail($sformatf("lo_hold fell %0d edges into the sequence", protocol_edges));
                if (div2_now || div4_now)
                    fail("a mux enable rose while lo_hold was high");
                if (protocol_edges < HOLD_CYCLES && pre_now != protocol_from)
                    fail($sformatf("pre_on moved %0d edges into the sequence", protocol_edges));
                if (protocol_edges >= HOLD_CYCLES && pre_now == protocol_from)
                    fail($sformatf("pre_on not switched %0d edges into the sequence",
                                   protocol_edges));
            end else begin
                if (hold_now)
                    fail("lo_hold still high at the end of the sequence");
                if (pre_now == protocol_from)
                    fail("pre_on not switched at the end of the sequence");
                if (div4_now != pre_now || div2_now == pre_now)
                    fail("mux enable of the new mode not raised with the release");
                sequences = sequences + 1;
                protocol_edges = -1;
            end
        end else begin
            if (hold_now)
                fail("lo_hold high outside a sequence");
            if (pre_now != pre_last)
                fail("pre_on moved outside a sequence");
            if (div4_now != pre_now || div2_now == pre_now)
                fail("mux enables do not match pre_on outside a sequence");
        end
        protocol_last = {hold_now, pre_now, div2_now, div4_now};
    endtask

    // outputs move only just after a clock edge or a reset, and never enable both paths
    always @(lo_hold or pre_on or mux_div2 or mux_div4) begin
        if ($realtime - last_posedge > SETTLE_NS && $realtime - reset_fell_at > SETTLE_NS)
            fail("an output moved away from a clock edge");
        if (mux_div2 === 1'b1 && mux_div4 === 1'b1)
            fail("both mux enables high");
    end

    // stimulus helpers
    task automatic wait_edges(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // the middle of the cycle after the next edge
    task automatic mid_cycle();
        @(posedge clk);
        #(PERIOD / 2.0);
    endtask

    task automatic expect_outputs(input logic [3:0] want, input string what);
        checks = checks + 1;
        if ({lo_hold, pre_on, mux_div2, mux_div4} !== want)
            fail($sformatf("%s: outputs %b, expected %b", what,
                           {lo_hold, pre_on, mux_div2, mux_div4}, want));
    endtask

    task automatic expect_known_during(input integer nanoseconds, input logic [3:0] want);
        repeat (nanoseconds) begin
            #1.0;
            checks = checks + 1;
            if ($isunknown({lo_hold, pre_on, mux_div2, mux_div4}))
                fail("unknown output");
            else if (want !== 4'bxxxx && {lo_hold, pre_on, mux_div2, mux_div4} !== want)
                fail($sformatf("outputs %b, expected %b", {lo_hold, pre_on, mux_div2, mux_div4},
                               want));
        end
    endtask

    // idle outputs of each mode
    localparam logic [3:0] IDLE_DIV2 = 4'b0010;
    localparam logic [3:0] IDLE_DIV4 = 4'b0101;

    task automatic settle_in(input logic mode);
        // synchroniser, a sequence under way, the one asked for and a margin
        wait_edges(3 + 2 * SEQUENCE_EDGES + 4);
        #(CHECK_AT + 1.0);
        expect_outputs(mode ? IDLE_DIV4 : IDLE_DIV2, mode ? "settled in div4 mode" : "settled in div2 mode");
    endtask

    task automatic finish_case();
        cases_done = cases_done + 1;
        $display("case %s done", case_name);
    endtask

    // the edge on which lo_hold rises, counted from the change of div4
    task automatic hold_latency(input logic value, output integer latency);
        integer start;
        set_div4(value);
        start = edge_count;
        latency = -1;
        while (latency < 0 && edge_count - start < 8) begin
            @(posedge clk);
            #(CHECK_AT);
            if (lo_hold === 1'b1)
                latency = edge_count - start;
        end
    endtask

    integer latency, offset, phase, direction;
    integer seed;
    real delay;

    initial begin
        model_reset();

        // the model alone: one sample taken either way gives exactly two outcomes
        case_name = "model_check";
        model_reset();
        model_edge(0, 0, 1, 1);
        model_edge(0, 0, 1, 1);
        model_edge(0, 1, 1, 1);
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h0004, "before lo_hold can rise");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h0104, "at the edge where lo_hold may rise");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h0100, "once both have begun");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h1100, "at the edge where pre_on may switch");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h1000, "once both have switched");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h1020, "at the edge where lo_hold may fall");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h0020, "once both have ended");
        model_reset();
        model_edge(0, 0, 0, 1);
        model_edge(1, 1, 1, 1);
        model_edge(1, 1, 1, 1);
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h0004, "before lo_hold can rise after a release");
        model_edge(1, 1, 1, 1);
        expect_allowed(16'h0104, "where the release edge decides");
        model_reset();
        finish_case();

        // reset test, from power-up with every register unknown
        case_name = "reset";
        set_div4(1'b0);
        #0.1;
        reset_fell_at = $realtime;
        rst_n = 1'b0;
        #0.4;
        expect_known_during(5 * 20, IDLE_DIV2);
        set_div4(1'b1);
        expect_known_during(3 * 20, IDLE_DIV2);
        set_div4(1'b0);
        #7.3;
        set_reset(1'b0);
        expect_known_during(12 * 20, IDLE_DIV2);
        finish_case();

        // div4 from 0 to 1 and back, with the latency from a change mid-cycle
        case_name = "mode_change";
        mid_cycle();
        hold_latency(1'b1, latency);
        if (latency != 3)
            fail($sformatf("lo_hold rose %0d edges after div4, expected 3", latency));
        settle_in(1'b1);
        mid_cycle();
        hold_latency(1'b0, latency);
        if (latency != 3)
            fail($sformatf("lo_hold rose %0d edges after div4, expected 3", latency));
        settle_in(1'b0);
        finish_case();

        // div4 changes again during a sequence, and a pulse that no edge sees
        case_name = "change_in_sequence";
        for (offset = 0; offset < SEQUENCE_EDGES + 3; offset = offset + 1) begin
            mid_cycle();
            set_div4(1'b1);
            wait_edges(offset + 1);
            #(PERIOD / 2.0);
            set_div4(1'b0);
            settle_in(1'b0);
        end
        mid_cycle();
        set_div4(1'b1);
        #(PERIOD / 4.0);
        set_div4(1'b0);
        settle_in(1'b0);
        finish_case();

        // reset in div4 mode, held over several edges, released with div4 still high
        case_name = "reset_in_div4";
        mid_cycle();
        set_div4(1'b1);
        settle_in(1'b1);
        mid_cycle();
        set_reset(1'b1);
        #0.5;
        expect_outputs(IDLE_DIV2, "0.5 ns after reset in div4 mode");
        expect_known_during(3 * 20, IDLE_DIV2);
        set_reset(1'b0);
        wait_edges(2);
        settle_in(1'b1);
        finish_case();

        // reset at every edge of a sequence, both ways
        case_name = "reset_in_sequence";
        for (direction = 0; direction < 2; direction = direction + 1)
            for (phase = 0; phase < 3 + SEQUENCE_EDGES; phase = phase + 1) begin
                if (direction == 1) begin
                    mid_cycle();
                    set_div4(1'b1);
                    settle_in(1'b1);
                end
                mid_cycle();
                set_div4(direction == 0);
                wait_edges(phase + 1);
                #(PERIOD / 2.0);
                set_reset(1'b1);
                #0.5;
                expect_outputs(IDLE_DIV2, "0.5 ns after reset in a sequence");
                set_div4(1'b0);
                wait_edges(2);
                #(PERIOD / 2.0);
                set_reset(1'b0);
                settle_in(1'b0);
            end
        finish_case();

        // div4 and rst_n moving just before and just after an edge
        case_name = "near_edge";
        for (offset = 0; offset < 5; offset = offset + 1) begin
            case (offset)
                0: delay = 0.05;
                1: delay = 0.3;
                2: delay = 0.8;
                3: delay = 1.5;
                default: delay = 4.0;
            endcase
            @(posedge clk);
            #(PERIOD - delay);
            hold_latency(1'b1, latency);
            if (!(latency == 3 || (delay < WINDOW && latency == 4)))
                fail($sformatf("lo_hold rose %0d edges after div4 moved %0.2f ns before an edge",
                               latency, delay));
            settle_in(1'b1);
            @(posedge clk);
            #(delay);
            hold_latency(1'b0, latency);
            if (!(latency == 3 || (delay < WINDOW && latency == 2)))
                fail($sformatf("lo_hold rose %0d edges after div4 moved %0.2f ns after an edge",
                               latency, delay));
            settle_in(1'b0);
            for (direction = 0; direction < 4; direction = direction + 1) begin
                mid_cycle();
                set_reset(1'b1);
                set_div4(direction >= 2);
                wait_edges(2);
                if (direction % 2 == 0)
                    #(PERIOD - delay);
                else
                    #(delay);
                set_reset(1'b0);
                settle_in(direction >= 2);
                mid_cycle();
                set_div4(1'b0);
                settle_in(1'b0);
            end
        end
        finish_case();

        // random div4 and reset traffic
        case_name = "random";
        seed = SEED;
        repeat (RANDOM_CYCLES) begin
            @(posedge clk);
            delay = 0.02 * ($unsigned($random(seed)) % 1000);
            if ($unsigned($random(seed)) % 4 == 0)
                delay = (delay < 10.0) ? delay * 0.1 : PERIOD - (PERIOD - delay) * 0.1;
            #(delay);
            if ($realtime - div4_changed_at > 2.5 * WINDOW && $realtime - reset_rose_at > 2.5 * WINDOW
                && $unsigned($random(seed)) % 5 == 0)
                set_div4(!div4);
            if ($realtime - reset_fell_at > 2.5 * WINDOW && $realtime - reset_rose_at > 2.5 * WINDOW
                && $realtime - div4_changed_at > 2.5 * WINDOW) begin
                if (rst_n && $unsigned($random(seed)) % 150 == 0)
                    set_reset(1'b1);
                else if (!rst_n && $unsigned($random(seed)) % 3 == 0)
                    set_reset(1'b0);
            end
        end
        set_reset(1'b0);
        wait_edges(2);
        settle_in(div4);
        finish_case();

        $display("sequences = %0d", sequences);
        if (sequences < 100)
            fail($sformatf("only %0d complete sequences were seen", sequences));
        $display("summary cases=%0d checks=%0d failures=%0d", cases_done, checks, failures);
        $finish;
    end

endmodule
