module matcid_model;

  localparam int TABLE_POINTS = 1024;
  localparam int TABLES = 6;
  localparam int CCO_P = 0, CCO_N = 1, INPUT_GM = 2, INPUT_TRANSFER = 3, SRO_A = 4, SRO_B = 5;
  localparam int QUEUE = 64;

  // tables and scalars from the flat parameter file
  real table_x [0:TABLE_POINTS-1];
  real table_y [0:TABLE_POINTS-1];
  int table_start [0:TABLES-1];
  int table_length [0:TABLES-1];
  int table_hunt [0:TABLES-1];

  real fs, ts, icm, cpd;
  real sro_a_low, sro_a_high, sro_b_low, sro_b_high;
  real dac_a [0:4];
  real dac_b [0:4];
  real delay_cco_sro, delay_clk_dac, pfd_reset, pfd_range;
  real noise_rate;
  real noise [];
  int noise_samples;

  // sro state error per clock: cells of duty band by phase band, and the rms left to seeded draws
  localparam int ERROR_EDGES = 17;
  real error_duty [0:ERROR_EDGES-1];
  real error_phase [0:ERROR_EDGES-1];
  real error_table [0:(ERROR_EDGES-1)*(ERROR_EDGES-1)-1];
  int error_duties, error_phases;
  real residual_a, residual_b;
  real draw_a [], draw_b [];

  // run settings
  int clocks, steps_per_clock;
  real kcco_scale;
  real dc_ua, amplitude_ua, tone_hz;
  int step_count, step_hold, step_settle;
  real step_level_ua;
  real phase_p, phase_n, state_a, state_b;
  string parameter_file, noise_file, output_file, edges_file, sro_noise_file;
  int edges_fd, sro_error_on;

  // loop state
  real cascode_p, cascode_n;
  real centre_p, centre_n;
  bit up, dn;
  real reset_fall, blank_until;
  real up_cycle, dn_cycle;
  real piece_end, piece_f_p, piece_f_n;
  int lost_total;

  real up_time [0:QUEUE-1];
  bit up_value [0:QUEUE-1];
  int up_head, up_tail;
  real dn_time [0:QUEUE-1];
  bit dn_value [0:QUEUE-1];
  int dn_head, dn_tail;
  bit sro_up, sro_dn;
  real rise_a, fall_a, rise_b, fall_b;
  real high_a, high_b, pulse_phase_a, pulse_phase_b, start_a, start_b;
  bit pulsed_a, pulsed_b;
  real added_a, added_b, added_sum_a, added_sum_b, added_square_a, added_square_b;

  real dac_time [0:QUEUE-1];
  real dac_p_next [0:QUEUE-1];
  int dac_clock [0:QUEUE-1];
  int dac_head, dac_tail;
  real dac_p;

  int lost [];
  real widest [];
  real phase_at_dac [];
  int code [];
  int bits_a [];
  int bits_b [];
  real target [];

  function automatic real interp(input int id, input real x);
    int low, high, i;
    low = table_start[id];
    high = low + table_length[id] - 2;
    i = table_hunt[id];
    while (i > low && x < table_x[i]) i = i - 1;
    while (i < high && x > table_x[i + 1]) i = i + 1;
    table_hunt[id] = i;
    return table_y[i] + (table_y[i + 1] - table_y[i]) * (x - table_x[i]) / (table_x[i + 1] - table_x[i]);
  endfunction

  function automatic real ring_p(input real current);
    real f;
    f = centre_p + kcco_scale * (interp(CCO_P, current) - centre_p);
    return (f > 0.0) ? f : 0.0;
  endfunction

  function automatic real ring_n(input real current);
    real f;
    f = centre_n + kcco_scale * (interp(CCO_N, current) - centre_n);
    return (f > 0.0) ? f : 0.0;
  endfunction

  task automatic fail(input string message);
    $display("matcid_model: %s", message);
    $fatal(1);
  endtask

  // flat file: a name, a count, then the values, in a fixed order
  real block [0:TABLE_POINTS-1];

  task automatic read_block(input int fd, input string name, output int count);
    string found;
    int status;
    status = $fscanf(fd, "%s %d", found, count);
    if (status != 2 || found != name) fail($sformatf("expected block %s, got '%s'", name, found));
    if (count < 1 || count > TABLE_POINTS) fail($sformatf("block %s has %0d values", name, count));
    for (int i = 0; i < count; i++) begin
      status = $fscanf(fd, "%g", block[i]);
      if (status != 1) fail($sformatf("block %s ends after %0d of %0d values", name, i, count));
    end
  endtask

  task automatic read_scalar(input int fd, input string name, output real value);
    int count;
    read_block(fd, name, count);
    if (count != 1) fail($sformatf("%s must be one value", name));
    value = block[0];
  endtask

  task automatic read_table(input int fd, input int id, input string x_name, input string y_name, inout int used);
    int count_x, count_y;
    read_block(fd, x_name, count_x);
    if (count_x < 2 || used + count_x > TABLE_POINTS) fail($sformatf("table %s has %0d points", x_name, count_x));
    for (int i = 0; i < count_x; i++) table_x[used + i] = block[i];
    read_block(fd, y_name, count_y);
    if (count_y != count_x) fail($sformatf("tables %s and %s differ in length", x_name, y_name));
    for (int i = 0; i < count_x; i++) table_y[used + i] = block[i];
    table_start[id] = used;
    table_length[id] = count_x;
    table_hunt[id] = used;
    used = used + count_x;
  endtask

  task automatic read_parameters();
    int fd, used, count;
    fd = $fopen(parameter_file, "r");
    if (fd == 0) fail({"cannot open ", parameter_file});
    used = 0;
    read_scalar(fd, "fs", fs);
    read_scalar(fd, "icm", icm);
    read_scalar(fd, "cpd", cpd);
    read_table(fd, INPUT_GM, "input_current", "input_gm", used);
    read_table(fd, INPUT_TRANSFER, "transfer_current", "transfer_node", used);
    read_table(fd, CCO_P, "cco_p_current", "cco_p_freq", used);
    read_table(fd, CCO_N, "cco_n_current", "cco_n_freq", used);
    read_scalar(fd, "sro_a_low", sro_a_low);
    read_scalar(fd, "sro_a_high", sro_a_high);
    read_scalar(fd, "sro_b_low", sro_b_low);
    read_scalar(fd, "sro_b_high", sro_b_high);
    read_table(fd, SRO_A, "sro_a_duty", "sro_a_excess", used);
    read_table(fd, SRO_B, "sro_b_duty", "sro_b_excess", used);
    read_block(fd, "sro_error_duty", count);
    if (count < 2 || count > ERROR_EDGES) fail("sro_error_duty must have 2 to 17 edges");
    error_duties = count - 1;
    for (int i = 0; i < count; i++) error_duty[i] = block[i];
    read_block(fd, "sro_error_phase", count);
    if (count < 2 || count > ERROR_EDGES) fail("sro_error_phase must have 2 to 17 edges");
    error_phases = count - 1;
    for (int i = 0; i < count; i++) error_phase[i] = block[i];
    read_block(fd, "sro_error_table", count);
    if (count != error_duties * error_phases) fail("sro_error_table does not fill its bands");
    for (int i = 0; i < count; i++) error_table[i] = block[i];
    read_scalar(fd, "sro_a_error_residual", residual_a);
    read_scalar(fd, "sro_b_error_residual", residual_b);
    read_block(fd, "dac_a", count);
    if (count != 5) fail("dac_a must have five units");
    for (int i = 0; i < 5; i++) dac_a[i] = block[i];
    read_block(fd, "dac_b", count);
    if (count != 5) fail("dac_b must have five units");
    for (int i = 0; i < 5; i++) dac_b[i] = block[i];
    read_scalar(fd, "delay_cco_sro", delay_cco_sro);
    read_scalar(fd, "delay_clk_dac", delay_clk_dac);
    read_scalar(fd, "pfd_reset", pfd_reset);
    read_scalar(fd, "pfd_range", pfd_range);
    $fclose(fd);
    ts = 1.0 / fs;
  endtask

  task automatic read_noise();
    int fd, status;
    real value;
    fd = $fopen(noise_file, "r");
    if (fd == 0) fail({"cannot open ", noise_file});
    status = $fscanf(fd, "%g %d", noise_rate, noise_samples);
    if (status != 2 || noise_samples < 1) fail("noise file has no header");
    noise = new[noise_samples];
    for (int i = 0; i < noise_samples; i++) begin
      status = $fscanf(fd, "%g", value);
      if (status != 1) fail($sformatf("noise file ends after %0d samples", i));
      noise[i] = value;
    end
    $fclose(fd);
    if (noise_samples < $rtoi(clocks * ts * noise_rate) + 1) fail("noise sequence is shorter than the run");
  endtask

  task automatic read_sro_noise();
    int fd, status, count;
    real a, b;
    fd = $fopen(sro_noise_file, "r");
    if (fd == 0) fail({"cannot open ", sro_noise_file});
    status = $fscanf(fd, "%d", count);
    if (status != 1 || count < clocks) fail("sro noise file is shorter than the run");
    draw_a = new[count];
    draw_b = new[count];
    for (int i = 0; i < count; i++) begin
      status = $fscanf(fd, "%g %g", a, b);
      if (status != 2) fail($sformatf("sro noise file ends after %0d lines", i));
      draw_a[i] = a;
      draw_b[i] = b;
    end
    $fclose(fd);
  endtask

  // input target Iin in A, without noise
  function automatic real step_target(input real t);
    int j;
    real start, level, previous;
    j = $rtoi((t / ts - step_settle) / step_hold);
    if (t / ts < step_settle) return 0.0;
    if (j >= 2 * step_count) j = 2 * step_count - 1;
    level = (j % 2 == 1) ? 0.0 : (((j / 2) % 2 == 0) ? step_level_ua : -step_level_ua);
    start = (step_settle + j * step_hold + step_offset(j)) * ts;
    if (t >= start + 1e-9) return level * 1e-6;
    if (j == 0) previous = 0.0;
    else previous = ((j - 1) % 2 == 1) ? 0.0 : ((((j - 1) / 2) % 2 == 0) ? step_level_ua : -step_level_ua);
    if (t < start) return previous * 1e-6;
    return (previous + (level - previous) * (t - start) / 1e-9) * 1e-6;
  endfunction

  // step instants spread over the clock period by the golden ratio
  function automatic real step_offset(input int j);
    real x;
    x = j * 0.6180339887498949;
    return x - $floor(x);
  endfunction

  function automatic real input_target(input real t);
    if (step_count > 0) return step_target(t);
    return (dc_ua + amplitude_ua * $sin(2.0 * 3.14159265358979 * tone_hz * t)) * 1e-6;
  endfunction

  function automatic int toggles(input int state);
    int n, bits;
    n = state % 10;
    bits = 0;
    for (int j = 0; j < 5; j++) bits = bits | ((((n + 4 - j) / 5) % 2) << j);
    return bits;
  endfunction

  function automatic int ones(input int bits);
    int count;
    count = 0;
    for (int j = 0; j < 5; j++) count = count + ((bits >> j) & 1);
    return count;
  endfunction

  // pfd input edge of ring p (side 0) or ring n (side 1) at time t, inside the ring piece ending at piece_end
  task automatic pfd_edge(input int side, input real t, input int clock);
    real pulse, lead_frequency;
    if (up && dn && t >= reset_fall) begin
      up = 0;
      dn = 0;
    end
    if (t < blank_until || (side == 0 && up) || (side == 1 && dn)) begin
      lost_total = lost_total + 1;
      lost[clock] = lost[clock] + 1;
      return;
    end
    if (side == 0) begin
      up = 1;
      up_cycle = $floor(phase_p - piece_f_p * (piece_end - t) + 0.5);
      up_time[up_tail] = t + delay_cco_sro;
      up_value[up_tail] = 1;
      up_tail = (up_tail + 1) % QUEUE;
    end else begin
      dn = 1;
      dn_cycle = $floor(phase_n - piece_f_n * (piece_end - t) + 0.5);
      dn_time[dn_tail] = t + delay_cco_sro;
      dn_value[dn_tail] = 1;
      dn_tail = (dn_tail + 1) % QUEUE;
    end
    if (up && dn) begin

      // pulse width as the leading ring's phase advance since its own edge
      if (side == 0) begin
        pulse = phase_n - piece_f_n * (piece_end - t) - dn_cycle;
        lead_frequency = piece_f_n;
      end else begin
        pulse = phase_p - piece_f_p * (piece_end - t) - up_cycle;
        lead_frequency = piece_f_p;
      end
      if (pulse > widest[clock]) widest[clock] = pulse;
      reset_fall = t + pfd_reset;
      blank_until = t + ((pfd_reset > (1.0 - pfd_range) / lead_frequency) ? pfd_reset : (1.0 - pfd_range) / lead_frequency);
      up_time[up_tail] = reset_fall + delay_cco_sro;
      up_value[up_tail] = 0;
      up_tail = (up_tail + 1) % QUEUE;
      dn_time[dn_tail] = reset_fall + delay_cco_sro;
      dn_value[dn_tail] = 0;
      dn_tail = (dn_tail + 1) % QUEUE;
    end
  endtask

  // ring phases over one piece of constant current; returns edge times or -1
  task automatic advance_rings(input real t, input real span, input real current_p, input real current_n,
                               output real edge_p, output real edge_n, output real f_p, output real f_n);
    real next_p, next_n;
    f_p = ring_p(current_p);
    f_n = ring_n(current_n);
    piece_f_p = f_p;
    piece_f_n = f_n;
    piece_end = t + span;
    next_p = phase_p + f_p * span;
    next_n = phase_n + f_n * span;
    edge_p = ($floor(next_p) > $floor(phase_p)) ? t + ($floor(next_p) - phase_p) / f_p : -1.0;
    edge_n = ($floor(next_n) > $floor(phase_n)) ? t + ($floor(next_n) - phase_n) / f_n : -1.0;
    phase_p = next_p;
    phase_n = next_n;
  endtask

  task automatic pfd_edges(input real edge_p, input real edge_n, input int clock);
    if (edge_p >= 0.0 && (edge_n < 0.0 || edge_p <= edge_n)) begin
      pfd_edge(0, edge_p, clock);
      if (edge_n >= 0.0) pfd_edge(1, edge_n, clock);
    end else if (edge_n >= 0.0) begin
      pfd_edge(1, edge_n, clock);
      if (edge_p >= 0.0) pfd_edge(0, edge_p, clock);
    end
  endtask

  function automatic real error_cell(input real duty, input real state);
    int row, column;
    real phase;
    phase = state - $floor(state / error_phase[error_phases]) * error_phase[error_phases];
    row = 0;
    while (row < error_duties - 1 && duty >= error_duty[row + 1]) row = row + 1;
    column = 0;
    while (column < error_phases - 1 && phase >= error_phase[column + 1]) column = column + 1;
    return error_table[row * error_phases + column];
  endfunction

  // each sro's state error over the clock that ends now: its cell of the table, at the clock's duty and at the
  // ring's phase at its first pulse (or at the clock's start), plus the seeded residual
  task automatic add_clock_errors(input int clock);
    real error;
    error = error_cell(high_a / ts, pulsed_a ? pulse_phase_a : start_a) + residual_a * draw_a[clock];
    state_a = state_a + sro_error_on * error;
    added_a = added_a + sro_error_on * error;
    error = error_cell(high_b / ts, pulsed_b ? pulse_phase_b : start_b) + residual_b * draw_b[clock];
    state_b = state_b + sro_error_on * error;
    added_b = added_b + sro_error_on * error;
    added_sum_a = added_sum_a + added_a;
    added_square_a = added_square_a + added_a * added_a;
    added_sum_b = added_sum_b + added_b;
    added_square_b = added_square_b + added_b * added_b;
    added_a = 0.0;
    added_b = 0.0;
    high_a = 0.0;
    high_b = 0.0;
    pulsed_a = 0;
    pulsed_b = 0;
    start_a = state_a;
    start_b = state_b;
  endtask

  function automatic real spread(input real sum, input real square, input int count);
    real variance;
    variance = square / count - (sum / count) ** 2;
    return (variance > 0.0) ? $sqrt(variance) : 0.0;
  endfunction

  // states that a pulse adds beyond the two-rate line: 10 excess(D) T, with T from the previous fall to this one
  // and D the pulse's share of it, so that a train of duty D runs at the table's own frequency
  function automatic real pulse_excess(input int id, input real rise, input real fall, input real previous_fall);
    real period, duty;
    if (previous_fall < 0.0 || rise < previous_fall) return 0.0;
    period = fall - previous_fall;
    duty = (fall - rise) / period;
    return 10.0 * interp(id, duty) * period;
  endfunction

  // sro states over [t0, t1], switching at the delayed pfd transitions
  task automatic advance_sros(input real t0, input real t1);
    real t, excess;
    t = t0;
    while (up_head != up_tail && up_time[up_head] < t1) begin
      state_a = state_a + 10.0 * (sro_up ? sro_a_high : sro_a_low) * (up_time[up_head] - t);
      if (sro_up) high_a = high_a + up_time[up_head] - t;
      t = up_time[up_head];
      sro_up = up_value[up_head];
      if (edges_fd != 0) $fdisplay(edges_fd, "a %0d %.6f", sro_up, t * 1e9);
      if (sro_up) begin
        rise_a = t;
        if (!pulsed_a) pulse_phase_a = state_a;
        pulsed_a = 1;
      end else begin
        excess = pulse_excess(SRO_A, rise_a, t, fall_a);
        state_a = state_a + excess;
        added_a = added_a + excess;
        fall_a = t;
      end
      up_head = (up_head + 1) % QUEUE;
    end
    state_a = state_a + 10.0 * (sro_up ? sro_a_high : sro_a_low) * (t1 - t);
    if (sro_up) high_a = high_a + t1 - t;
    t = t0;
    while (dn_head != dn_tail && dn_time[dn_head] < t1) begin
      state_b = state_b + 10.0 * (sro_dn ? sro_b_high : sro_b_low) * (dn_time[dn_head] - t);
      if (sro_dn) high_b = high_b + dn_time[dn_head] - t;
      t = dn_time[dn_head];
      sro_dn = dn_value[dn_head];
      if (edges_fd != 0) $fdisplay(edges_fd, "b %0d %.6f", sro_dn, t * 1e9);
      if (sro_dn) begin
        rise_b = t;
        if (!pulsed_b) pulse_phase_b = state_b;
        pulsed_b = 1;
      end else begin
        excess = pulse_excess(SRO_B, rise_b, t, fall_b);
        state_b = state_b + excess;
        added_b = added_b + excess;
        fall_b = t;
      end
      dn_head = (dn_head + 1) % QUEUE;
    end
    state_b = state_b + 10.0 * (sro_dn ? sro_b_high : sro_b_low) * (t1 - t);
    if (sro_dn) high_b = high_b + t1 - t;
  endtask

  task automatic run();
    real h, t, t0, t1, iin, gm_p, gm_n, input_p, input_n, sample_index;
    real edge_p, edge_n, f_p, f_n, piece, half;
    int bits_a_old, bits_b_old, bits_a_now, bits_b_now, new_a, new_b;
    real total_a, node_p;

    h = ts / steps_per_clock;
    t = 0.0;
    half = 0.0;
    for (int i = 0; i < 5; i++) half = half + 0.5 * (dac_a[i] + dac_b[i]);
    bits_a_old = toggles($rtoi(state_a));
    bits_b_old = toggles($rtoi(state_b));
    total_a = 0.0;
    for (int i = 0; i < 5; i++) total_a = total_a + dac_a[i];
    dac_p = total_a - half;
    cascode_p = icm;
    cascode_n = icm;

    for (int k = 0; k < clocks; k++) begin
      if (k > 0) add_clock_errors(k - 1);

      // sample, xor and queue the dac
      new_a = toggles($rtoi(state_a));
      new_b = toggles($rtoi(state_b));
      bits_a_now = new_a ^ bits_a_old;
      bits_b_now = new_b ^ bits_b_old;
      bits_a[k] = bits_a_now;
      bits_b[k] = bits_b_now;
      bits_a_old = new_a;
      bits_b_old = new_b;
      code[k] = ones(bits_b_now) - ones(bits_a_now);
      target[k] = input_target(t);
      node_p = -half;
      for (int i = 0; i < 5; i++) begin
        if (((bits_a_now >> i) & 1) == 0) node_p = node_p + dac_a[i];
        if (((bits_b_now >> i) & 1) == 1) node_p = node_p + dac_b[i];
      end
      dac_time[dac_tail] = t + delay_clk_dac;
      dac_p_next[dac_tail] = node_p;
      dac_clock[dac_tail] = k;
      dac_tail = (dac_tail + 1) % QUEUE;

      for (int s = 0; s < steps_per_clock; s++) begin
        t0 = k * ts + s * h;
        t1 = t0 + h;

        // photodiode currents through the input cascodes
        iin = input_target(t0 + 0.5 * h);
        sample_index = (t0 + 0.5 * h) * noise_rate;
        iin = iin + noise[$rtoi(sample_index)];
        gm_p = interp(INPUT_GM, cascode_p);
        gm_n = interp(INPUT_GM, cascode_n);
        cascode_p = cascode_p + (icm + 0.5 * iin - cascode_p) * (1.0 - $exp(-h * gm_p / cpd));
        cascode_n = cascode_n + (icm - 0.5 * iin - cascode_n) * (1.0 - $exp(-h * gm_n / cpd));
        input_p = -interp(INPUT_TRANSFER, cascode_p);
        input_n = -interp(INPUT_TRANSFER, cascode_n);

        // rings, split where the dac current moves
        t = t0;
        while (dac_head != dac_tail && dac_time[dac_head] < t1) begin
          piece = dac_time[dac_head] - t;
          if (piece > 0.0) begin
            advance_rings(t, piece, dac_p + input_p, -dac_p + input_n, edge_p, edge_n, f_p, f_n);
            pfd_edges(edge_p, edge_n, k);
          end
          t = dac_time[dac_head];
          dac_p = dac_p_next[dac_head];
          phase_at_dac[dac_clock[dac_head]] = phase_n - phase_p;
          dac_head = (dac_head + 1) % QUEUE;
        end
        advance_rings(t, t1 - t, dac_p + input_p, -dac_p + input_n, edge_p, edge_n, f_p, f_n);
        pfd_edges(edge_p, edge_n, k);

        advance_sros(t0, t1);
        t = t1;
      end
    end
  endtask

  initial begin
    int fd;
    bit [4:0] bits_a_out, bits_b_out;
    if (!$value$plusargs("params=%s", parameter_file)) fail("no +params file");
    if (!$value$plusargs("noise=%s", noise_file)) fail("no +noise file");
    if (!$value$plusargs("out=%s", output_file)) fail("no +out file");
    if (!$value$plusargs("clocks=%d", clocks)) fail("no +clocks");
    if (!$value$plusargs("steps=%d", steps_per_clock)) steps_per_clock = 64;
    if (!$value$plusargs("kcco_scale=%g", kcco_scale)) kcco_scale = 1.0;
    if (!$value$plusargs("dc=%g", dc_ua)) dc_ua = 0.0;
    if (!$value$plusargs("amplitude=%g", amplitude_ua)) amplitude_ua = 0.0;
    if (!$value$plusargs("tone=%g", tone_hz)) tone_hz = 0.0;
    if (!$value$plusargs("step_count=%d", step_count)) step_count = 0;
    if (!$value$plusargs("step_hold=%d", step_hold)) step_hold = 40;
    if (!$value$plusargs("step_settle=%d", step_settle)) step_settle = 64;
    if (!$value$plusargs("step_level=%g", step_level_ua)) step_level_ua = 18.0;
    if (!$value$plusargs("phase_p=%g", phase_p)) phase_p = 0.37;
    if (!$value$plusargs("phase_n=%g", phase_n)) phase_n = 0.0;
    if (!$value$plusargs("state_a=%g", state_a)) state_a = 2.6;
    if (!$value$plusargs("state_b=%g", state_b)) state_b = 7.1;
    if (!$value$plusargs("sro_error=%d", sro_error_on)) fail("no +sro_error");
    if (!$value$plusargs("sro_noise=%s", sro_noise_file)) fail("no +sro_noise file");
    if (sro_error_on != 0 && sro_error_on != 1) fail("+sro_error must be 0 or 1");
    if (clocks < 1 || steps_per_clock < 4) fail("clocks and steps must be positive");
    if (step_count > 0 && clocks < step_settle + 2 * step_count * step_hold) fail("run is shorter than its steps");

    read_parameters();
    read_noise();
    read_sro_noise();
    edges_fd = 0;
    if ($value$plusargs("edges=%s", edges_file)) begin
      edges_fd = $fopen(edges_file, "w");
      if (edges_fd == 0) fail({"cannot write ", edges_file});
      $fdisplay(edges_fd, "# sro, sw after the switching delay, time in ns");
    end
    centre_p = interp(CCO_P, 0.0);
    centre_n = interp(CCO_N, 0.0);

    lost = new[clocks];
    widest = new[clocks];
    phase_at_dac = new[clocks];
    code = new[clocks];
    bits_a = new[clocks];
    bits_b = new[clocks];
    target = new[clocks];
    for (int k = 0; k < clocks; k++) begin
      lost[k] = 0;
      widest[k] = 0.0;
      phase_at_dac[k] = 0.0;
    end
    up = 0;
    dn = 0;
    sro_up = 0;
    sro_dn = 0;
    rise_a = -1.0;
    fall_a = -1.0;
    rise_b = -1.0;
    fall_b = -1.0;
    high_a = 0.0;
    high_b = 0.0;
    pulsed_a = 0;
    pulsed_b = 0;
    start_a = state_a;
    start_b = state_b;
    added_a = 0.0;
    added_b = 0.0;
    added_sum_a = 0.0;
    added_sum_b = 0.0;
    added_square_a = 0.0;
    added_square_b = 0.0;
    reset_fall = -1.0;
    blank_until = -1.0;
    up_head = 0; up_tail = 0; dn_head = 0; dn_tail = 0; dac_head = 0; dac_tail = 0;
    lost_total = 0;

    run();
    if (edges_fd != 0) $fclose(edges_fd);

    fd = $fopen(output_file, "w");
    if (fd == 0) fail({"cannot write ", output_file});
    $fdisplay(fd, "# clock d da db lost widest_cycles phase_np_cycles target_ua");
    for (int k = 0; k < clocks; k++) begin
      bits_a_out = 5'(bits_a[k]);
      bits_b_out = 5'(bits_b[k]);
      $fdisplay(fd, "%0d %0d %05b %05b %0d %.5f %.7f %.4f", k, code[k], bits_a_out, bits_b_out, lost[k],
                widest[k], phase_at_dac[k], target[k] * 1e6);
    end
    $fclose(fd);
    $display("lost_edges = %0d", lost_total);
    if (clocks > 2)
      $display("sro_added_std = %.6f %.6f", spread(added_sum_a, added_square_a, clocks - 1),
               spread(added_sum_b, added_square_b, clocks - 1));
    $finish;
  end

endmodule
