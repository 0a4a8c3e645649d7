// cuasdac real-number model

`timescale 1ns/1ps

// Resistor network of the taps, references and load, one solve a symbol or half symbol
module cuasdac_model_core (
    input  logic       clk,
    input  logic       din,
    input  logic       mix,
    input  logic       sce,
    input  logic       pat,
    input  logic [5:0] trim,
    output real        outp,
    output real        outn
);

    localparam int TAPS = 12;
    localparam int LEGS = 2 * TAPS;

    // Negative taps (0, 3, 4, 7, 8, 11) send side a to outn
    localparam logic [TAPS-1:0] NEGATIVE = 12'b1001_1001_1001;

    // Parameters from the block runs, read once
    real g_high [LEGS];      // leg from the core's Vref+ node through its pfet, S
    real g_low  [LEGS];      // leg from the core's Vref- node through its nfet, S
    real g_trim;             // R-2R trim ladder of one side, Thevenin conductance, S
    real q_edge_p, q_edge_n; // charge from each reference a unit toggle, C
    real t_edge;             // clock edge to the output step, s
    real t_skew;             // rising less falling tap transition, differential, s
    real v_refp, v_refn;     // reference sources, V
    real r_feed_p, r_feed_n; // source feed plus the rail estimate, ohm
    real r_load;             // differential load, ohm
    real t_symbol;           // clock period, s
    real unit_volts;         // differential step of one unit, V

    // State of the delay line, the tap latches and the taps shown last
    bit [TAPS-1:0] flops;
    bit            pattern_bit;
    bit [TAPS-1:0] latched;
    bit [TAPS-1:0] shown;
    event          updated;

    // Read the parameter file named by +model_params=FILE
    task automatic read_parameters;
        string path, name, line;
        real value;
        integer fd, count, leg;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        for (leg = 0; leg < LEGS; leg++) begin
            g_high[leg] = -1.0;
            g_low[leg]  = -1.0;
        end
        g_trim = -1.0; q_edge_p = 0.0; q_edge_n = 0.0; t_edge = -1.0; t_skew = 0.0;
        v_refp = -1.0; v_refn = 0.0; r_feed_p = -1.0; r_feed_n = -1.0; r_load = -1.0;
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
            count++;
            if (name.substr(0, 6) == "g_high_") g_high[leg_index(name.substr(7, name.len() - 1))] = value;
            else if (name.substr(0, 5) == "g_low_") g_low[leg_index(name.substr(6, name.len() - 1))] = value;
            else if (name == "g_trim")   g_trim   = value;
            else if (name == "q_edge_p") q_edge_p = value;
            else if (name == "q_edge_n") q_edge_n = value;
            else if (name == "t_edge")   t_edge   = value;
            else if (name == "t_skew")   t_skew   = value;
            else if (name == "v_refp")   v_refp   = value;
            else if (name == "v_refn")   v_refn   = value;
            else if (name == "r_feed_p") r_feed_p = value;
            else if (name == "r_feed_n") r_feed_n = value;
            else if (name == "r_load")   r_load   = value;
            else if (name.substr(0, 4) != "comp_") $fatal(1, "model: unknown parameter %s", name);
        end
        $fclose(fd);

        // Refuse a file that left any network value unset
        for (leg = 0; leg < LEGS; leg++)
            if (g_high[leg] <= 0.0 || g_low[leg] <= 0.0) $fatal(1, "model: leg %0d has no conductance", leg);
        if (g_trim <= 0.0 || t_edge < 0.0 || v_refp <= v_refn || r_feed_p <= 0.0 || r_feed_n <= 0.0
            || r_load <= 0.0)
            $fatal(1, "model: %s misses a network parameter", path);
        $display("model: %0d parameters from %s", count, path);
    endtask

    // Tap weights in units
    function automatic int units(int tap);
        case (tap)
            0, 11:         return 1;
            1, 10:         return 2;
            2, 9:          return 5;
            3, 8:          return 6;
            default:       return 9;
        endcase
    endfunction

    function automatic int sign(int tap);
        return NEGATIVE[tap] ? -1 : 1;
    endfunction

    // Leg names are TAP then a or b, as in 5a
    function automatic int leg_index(string suffix);
        int tap;
        string number, side;
        number = suffix.substr(0, suffix.len() - 2);
        tap = number.atoi();
        side = suffix.substr(suffix.len() - 1, suffix.len() - 1);
        if (tap < 0 || tap >= TAPS) $fatal(1, "model: no tap in %s", suffix);
        if (side == "a") return 2 * tap;
        if (side == "b") return 2 * tap + 1;
        $fatal(1, "model: no side in %s", suffix);
        return 0;
    endfunction

    // Network of four nodes: outp, outn, the core's Vref+ and Vref-
    // Each output connects to the Vref+ node through the conductance to_refp[side] of its
    // high legs, and to the Vref- node through to_refn[side] of its low legs.
    localparam int OUTP = 0, OUTN = 1;
    real to_refp [2];
    real to_refn [2];
    real node_p, node_n, node_refp, node_refn;

    // Solve the node voltages for one half symbol
    task automatic solve_network(bit [TAPS-1:0] bits, bit [5:0] code, real sink_p, real sink_n);
        real share, g_load, feed_p, feed_n, held_p, held_n;
        real a11, a12, a21, a22, b1, b2, determinant;
        int tap, side_a, side_b;

        to_refp[OUTP] = 0.0; to_refp[OUTN] = 0.0;
        to_refn[OUTP] = 0.0; to_refn[OUTN] = 0.0;

        // Sum the legs: side a is high for a one, side b for a zero
        for (tap = 0; tap < TAPS; tap++) begin
            side_a = NEGATIVE[tap] ? OUTN : OUTP;
            side_b = 1 - side_a;
            if (bits[tap]) begin
                to_refp[side_a] += g_high[2 * tap];
                to_refn[side_b] += g_low[2 * tap + 1];
            end else begin
                to_refn[side_a] += g_low[2 * tap];
                to_refp[side_b] += g_high[2 * tap + 1];
            end
        end

        // Add the trim ladders, each a Thevenin source between the references
        // Code bits that follow tap 5 drive Vref+ with it, and the ladder's end resistor is on
        // Vref-. The outn ladder follows tap 5's side b, so it takes the complement.
        share = bits[5] ? code / 64.0 : (63 - code) / 64.0;
        to_refp[OUTP] += g_trim * share;
        to_refn[OUTP] += g_trim * (1.0 - share);
        share = bits[5] ? (63 - code) / 64.0 : code / 64.0;
        to_refp[OUTN] += g_trim * share;
        to_refn[OUTN] += g_trim * (1.0 - share);

        // Eliminate the reference nodes
        // Vref+ node = (held_p + to_refp . outputs) / feed_p, and likewise for Vref-.
        g_load = 1.0 / r_load;
        feed_p = 1.0 / r_feed_p + to_refp[OUTP] + to_refp[OUTN];
        feed_n = 1.0 / r_feed_n + to_refn[OUTP] + to_refn[OUTN];
        held_p = v_refp / r_feed_p - sink_p;
        held_n = v_refn / r_feed_n - sink_n;

        // Solve the outputs' two equations
        a11 = to_refp[OUTP] + to_refn[OUTP] + g_load
            - to_refp[OUTP] * to_refp[OUTP] / feed_p - to_refn[OUTP] * to_refn[OUTP] / feed_n;
        a22 = to_refp[OUTN] + to_refn[OUTN] + g_load
            - to_refp[OUTN] * to_refp[OUTN] / feed_p - to_refn[OUTN] * to_refn[OUTN] / feed_n;
        a12 = -g_load - to_refp[OUTP] * to_refp[OUTN] / feed_p - to_refn[OUTP] * to_refn[OUTN] / feed_n;
        a21 = a12;
        b1 = to_refp[OUTP] * held_p / feed_p + to_refn[OUTP] * held_n / feed_n;
        b2 = to_refp[OUTN] * held_p / feed_p + to_refn[OUTN] * held_n / feed_n;
        determinant = a11 * a22 - a12 * a21;
        node_p = (b1 * a22 - a12 * b2) / determinant;
        node_n = (a11 * b2 - a21 * b1) / determinant;
        node_refp = (held_p + to_refp[OUTP] * node_p + to_refp[OUTN] * node_n) / feed_p;
        node_refn = (held_n + to_refn[OUTP] * node_p + to_refn[OUTN] * node_n) / feed_n;
    endtask

    // Differential step of one unit toggled, from the mean leg conductances
    function automatic real unit_step();
        real side_total, unit;
        side_total = g_trim;
        for (int leg = 0; leg < LEGS; leg++) side_total += 0.25 * (g_high[leg] + g_low[leg]);
        unit = side_total / 64.0;
        return 2.0 * unit * (v_refp - v_refn) / (side_total + 2.0 / r_load);
    endfunction

    // Show the taps until the next change, a symbol or in mixing mode half of one
    // Every toggled tap draws its edge charge, spread over the time shown, and moves the
    // differential output's area by its share of the rise-fall skew.
    task automatic show(bit [TAPS-1:0] bits);
        bit [TAPS-1:0] toggled;
        real sink_p, sink_n, skew_area, vp, vn, t_slot;
        int units_toggled;
        t_slot = mix ? 0.5 * t_symbol : t_symbol;
        toggled = bits ^ shown;
        units_toggled = 0;
        skew_area = 0.0;
        for (int tap = 0; tap < TAPS; tap++) begin
            if (toggled[tap]) begin
                units_toggled += units(tap);
                skew_area -= sign(tap) * units(tap) * unit_volts * t_skew / 2.0;
            end
        end
        sink_p = units_toggled * q_edge_p / t_slot;
        sink_n = units_toggled * q_edge_n / t_slot;
        solve_network(bits, trim, sink_p, sink_n);
        vp = node_p;
        vn = node_n;
        shown = bits;
        fork
            begin
                #(t_edge * 1e9);
                outp = vp + 0.5 * skew_area / t_slot;
                outn = vn - 0.5 * skew_area / t_slot;
                -> updated;
            end
        join_none
    endtask

    initial begin
        read_parameters();
        unit_volts = unit_step();
        t_symbol = 2.5e-9;
        flops = '0;
        latched = '0;
        shown = '0;
        pattern_bit = 1'b0;
        outp = 0.0;
        outn = 0.0;
    end

    // Shift the stream, or load the calibration pattern, on the rising edge
    // In mixing mode the second half shows the latched bits.
    always @(posedge clk) begin
        if (mix) show(latched);
        if (sce) flops <= {5'b00000, !pattern_bit, pattern_bit, 5'b11111};
        else     flops <= {flops[TAPS-2:0], din};
        pattern_bit <= pat;
    end

    // Open the tap latches on the falling edge
    // In mixing mode the first half shows the complement.
    always @(negedge clk) begin
        latched = flops;
        show(mix ? ~flops : flops);
    end

endmodule


// Calibration comparator: held sample, decision at the strobe
// The input-referred noise is drawn from a seeded normal source for each decision.
module cuasdac_model_comp (
    input  real  outp,
    input  real  outn,
    input  logic enable,
    input  logic sample,
    input  logic strobe,
    output logic decision
);

    real offset, noise, held;
    integer seed;

    initial begin
        string path, name, line;
        real value;
        integer fd;
        offset = 0.0;
        noise = 0.0;
        seed = 1;
        decision = 1'b0;
        held = 0.0;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#" || $sscanf(line, "%s %f", name, value) != 2) continue;
            if (name == "comp_offset") offset = value;
            else if (name == "comp_noise") noise = value;
            else if (name == "comp_seed") seed = $rtoi(value);
        end
        $fclose(fd);
    end

    // Hold the sampled pattern's level
    always @(negedge sample) if (enable) held = outp - outn;

    // Decide the sign of the compared level less the held one
    // dist_normal returns whole numbers, so the noise is drawn in nanovolts.
    always @(posedge strobe) begin
        if (enable) begin
            real drawn;
            drawn = 1e-9 * $dist_normal(seed, 0, $rtoi(noise * 1e9));
            decision <= (outp - outn) - held - offset + drawn > 0.0;
        end
    end

endmodule


// cuasdac macro view: controller, comparator and network
module cuasdac_model (
    input  logic       clk,
    input  logic       din,
    input  logic       mode,
    input  logic       rst_n,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [5:0] trim,
    output real        outp,
    output real        outn
);

    logic       clk_cal;
    logic [1:0] divider;
    logic       sce, pat, sample, strobe, cmp_en, mix, decision;

    // Divide the clock by eight, held in reset
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divider <= 2'd0;
            clk_cal <= 1'b0;
        end else begin
            divider <= divider + 2'd1;
            if (divider == 2'd3) clk_cal <= !clk_cal;
        end
    end

    cuasdac_cal controller (
        .clk_cal (clk_cal),
        .rst_n   (rst_n),
        .cmp     (decision),
        .mode    (mode),
        .trim    (trim),
        .sce     (sce),
        .pat     (pat),
        .sample  (sample),
        .strobe  (strobe),
        .cmp_en  (cmp_en),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .mix     (mix)
    );

    cuasdac_model_core core (
        .clk (clk),
        .din (din),
        .mix (mix),
        .sce (sce),
        .pat (pat),
        .trim(trim),
        .outp(outp),
        .outn(outn)
    );

    cuasdac_model_comp comparator (
        .outp    (outp),
        .outn    (outn),
        .enable  (cmp_en),
        .sample  (sample),
        .strobe  (strobe),
        .decision(decision)
    );

endmodule
