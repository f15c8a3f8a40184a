// Real-number model of the HEMQAD signal path. Each side's chain bisects charge over its eleven
// node totals as the pipeline table orders it, c9 shares with the biquad's split input in q1, and
// each integrator is a charge balance on its summing node with the OTA's input error and its
// incomplete settling. The hold is a flip-around charge balance with the same OTA's input error,
// and it changes on the falling clk2 edges that start q1 and q3.
module hemqad_model (input logic clk1, input logic clk2, input logic [9:0] s,
                     output real out, output logic [9:0] word, output logic word_valid);

  timeunit 1ns;
  timeprecision 1ps;

  localparam real Quarter = 250.0;
  localparam int Last = 10;                 // node index of c9; cr is node 0, ck is node k + 1
  localparam int MaxPoints = 512;
  localparam int MaxDraws = 64;

  // parameters, ideal unless a file is given
  real refp = 1.2, refn = 0.6, vcm = 0.9;
  real cap_p[0:Last], cap_n[0:Last];
  real input_a = 0.49e-12, input_b = 0.49e-12, input_extra = 0.0;
  real charge_p0 = 0.0, charge_p1 = 0.0, charge_n0 = 0.0, charge_n1 = 0.0;
  real integrator1 = 11 * 0.245e-12, summing1 = 0.0, loop_cap = 0.245e-12;
  real integrator2 = 8 * 0.245e-12, summing2 = 0.0;
  real forward = 0.49e-12, damping = 0.49e-12;
  real hold_cap = 0.98e-12, hold_plate = 0.0, hold_node = 0.0;
  logic hold_ota = 1'b1;
  real residual = 0.0;
  int points = 0, draws = 0, draw = 0;
  real ota_out[0:MaxPoints-1], ota_in[0:MaxPoints-1];
  real ota_step = 1.0;
  real mismatch_p[0:MaxDraws*(Last+1)-1], mismatch_n[0:MaxDraws*(Last+1)-1];

  // chain state: each node's level, the bits it carries and whether they came from a whole word
  real vp[0:Last], vn[0:Last];
  logic [9:0] bits[0:Last];
  logic level_bit[0:Last];
  logic known[0:Last];
  logic precharged[0:Last];

  // filter state, differential: settled targets, what the outputs show, and the sampled plates
  real share_diff = 0.0;
  real v1 = 0.0, v1_seen = 0.0, y = 0.0, y_seen = 0.0;
  real forward_sample = 0.0, damping_sample = 0.0, loop_sample = 0.0;
  real hold_next = 0.0, hold_error = 0.0;
  logic started = 1'b0;

  // parameter file, where any entry given twice stops the model
  logic [23:0] seen_scalar = '0;
  bit given_p[0:Last], given_n[0:Last], given_out[0:MaxPoints-1], given_in[0:MaxPoints-1];
  bit given_mp[0:MaxDraws*(Last+1)-1], given_mn[0:MaxDraws*(Last+1)-1];

  task automatic twice(input string file, input string name, input int index);
    $fatal(1, "hemqad_model: %s: %s %0d given twice", file, name, index);
  endtask

  task automatic load_parameters(input string file);
    integer fd, fields, index;
    string line, name;
    real value;
    int seen_p, seen_n, seen_out, seen_in, seen_mp, seen_mn;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "hemqad_model: cannot open %s", file);
    seen_p = 0; seen_n = 0; seen_out = 0; seen_in = 0; seen_mp = 0; seen_mn = 0;
    points = -1; draws = -1;
    while (!$feof(fd)) begin
      if ($fgets(line, fd) == 0) break;
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %d %f", name, index, value);
      if (fields != 3) $fatal(1, "hemqad_model: %s: unreadable line: %s", file, line);
      if (name == "node_p" || name == "node_n") begin
        if (index < 0 || index > Last) $fatal(1, "hemqad_model: %s index %0d", name, index);
        if (name == "node_p") begin
          if (given_p[index]) twice(file, name, index);
          given_p[index] = 1'b1; cap_p[index] = value; seen_p++;
        end else begin
          if (given_n[index]) twice(file, name, index);
          given_n[index] = 1'b1; cap_n[index] = value; seen_n++;
        end
      end else if (name == "ota_out" || name == "ota_in") begin
        if (index < 0 || index >= MaxPoints) $fatal(1, "hemqad_model: %s index %0d", name, index);
        if (name == "ota_out") begin
          if (given_out[index]) twice(file, name, index);
          given_out[index] = 1'b1; ota_out[index] = value; seen_out++;
        end else begin
          if (given_in[index]) twice(file, name, index);
          given_in[index] = 1'b1; ota_in[index] = value; seen_in++;
        end
      end else if (name == "mismatch_p" || name == "mismatch_n") begin
        if (index < 0 || index >= MaxDraws * (Last + 1)) $fatal(1, "hemqad_model: %s index %0d", name, index);
        if (name == "mismatch_p") begin
          if (given_mp[index]) twice(file, name, index);
          given_mp[index] = 1'b1; mismatch_p[index] = value; seen_mp++;
        end else begin
          if (given_mn[index]) twice(file, name, index);
          given_mn[index] = 1'b1; mismatch_n[index] = value; seen_mn++;
        end
      end else begin
        // Icarus mis-compares strings in a case statement, so the names are tested one by one
        if (name == "refp") begin refp = value; if (seen_scalar[0]) twice(file, name, index); seen_scalar[0] = 1'b1; end
        else if (name == "refn") begin refn = value; if (seen_scalar[1]) twice(file, name, index); seen_scalar[1] = 1'b1; end
        else if (name == "vcm") begin vcm = value; if (seen_scalar[2]) twice(file, name, index); seen_scalar[2] = 1'b1; end
        else if (name == "input_a") begin input_a = value; if (seen_scalar[3]) twice(file, name, index); seen_scalar[3] = 1'b1; end
        else if (name == "input_b") begin input_b = value; if (seen_scalar[4]) twice(file, name, index); seen_scalar[4] = 1'b1; end
        else if (name == "input_extra") begin input_extra = value; if (seen_scalar[5]) twice(file, name, index); seen_scalar[5] = 1'b1; end
        else if (name == "charge_p0") begin charge_p0 = value; if (seen_scalar[6]) twice(file, name, index); seen_scalar[6] = 1'b1; end
        else if (name == "charge_p1") begin charge_p1 = value; if (seen_scalar[7]) twice(file, name, index); seen_scalar[7] = 1'b1; end
        else if (name == "charge_n0") begin charge_n0 = value; if (seen_scalar[8]) twice(file, name, index); seen_scalar[8] = 1'b1; end
        else if (name == "charge_n1") begin charge_n1 = value; if (seen_scalar[9]) twice(file, name, index); seen_scalar[9] = 1'b1; end
        else if (name == "integrator1") begin integrator1 = value; if (seen_scalar[10]) twice(file, name, index); seen_scalar[10] = 1'b1; end
        else if (name == "summing1") begin summing1 = value; if (seen_scalar[11]) twice(file, name, index); seen_scalar[11] = 1'b1; end
        else if (name == "loop") begin loop_cap = value; if (seen_scalar[12]) twice(file, name, index); seen_scalar[12] = 1'b1; end
        else if (name == "forward") begin forward = value; if (seen_scalar[13]) twice(file, name, index); seen_scalar[13] = 1'b1; end
        else if (name == "damping") begin damping = value; if (seen_scalar[14]) twice(file, name, index); seen_scalar[14] = 1'b1; end
        else if (name == "integrator2") begin integrator2 = value; if (seen_scalar[15]) twice(file, name, index); seen_scalar[15] = 1'b1; end
        else if (name == "summing2") begin summing2 = value; if (seen_scalar[16]) twice(file, name, index); seen_scalar[16] = 1'b1; end
        else if (name == "residual") begin residual = value; if (seen_scalar[17]) twice(file, name, index); seen_scalar[17] = 1'b1; end
        else if (name == "ota_points") begin points = int'(value); if (seen_scalar[18]) twice(file, name, index); seen_scalar[18] = 1'b1; end
        else if (name == "draws") begin draws = int'(value); if (seen_scalar[19]) twice(file, name, index); seen_scalar[19] = 1'b1; end
        else if (name == "hold_cap") begin hold_cap = value; if (seen_scalar[20]) twice(file, name, index); seen_scalar[20] = 1'b1; end
        else if (name == "hold_plate") begin hold_plate = value; if (seen_scalar[21]) twice(file, name, index); seen_scalar[21] = 1'b1; end
        else if (name == "hold_node") begin hold_node = value; if (seen_scalar[22]) twice(file, name, index); seen_scalar[22] = 1'b1; end
        else if (name == "hold_ota") begin
          if (value != 0.0 && value != 1.0) $fatal(1, "hemqad_model: %s: hold_ota %g", file, value);
          hold_ota = (value == 1.0); if (seen_scalar[23]) twice(file, name, index); seen_scalar[23] = 1'b1;
        end
        else $fatal(1, "hemqad_model: %s: unknown parameter %s", file, name);
      end
    end
    $fclose(fd);

    // every parameter must be there, once
    if (seen_scalar != '1) $fatal(1, "hemqad_model: %s: scalar parameters missing (seen %b)", file, seen_scalar);
    if (seen_p != Last + 1 || seen_n != Last + 1)
      $fatal(1, "hemqad_model: %s: %0d and %0d node totals, expected 11 each", file, seen_p, seen_n);
    if (points < 2 || points > MaxPoints || seen_out != points || seen_in != points)
      $fatal(1, "hemqad_model: %s: OTA table of %0d points with %0d and %0d entries", file, points, seen_out, seen_in);
    ota_step = (ota_out[points-1] - ota_out[0]) / (points - 1);
    if (ota_step <= 0.0) $fatal(1, "hemqad_model: %s: ota_out does not rise", file);
    for (int i = 1; i < points; i++)
      if (ota_out[i] - ota_out[0] - i * ota_step > 1e-6 * ota_step || ota_out[i] - ota_out[0] - i * ota_step < -1e-6 * ota_step)
        $fatal(1, "hemqad_model: %s: ota_out is not evenly spaced at %0d", file, i);
    if (draws < 0 || draws > MaxDraws || seen_mp != draws * (Last + 1) || seen_mn != draws * (Last + 1))
      $fatal(1, "hemqad_model: %s: %0d draws with %0d and %0d mismatch entries", file, draws, seen_mp, seen_mn);
    if (residual < 0.0 || residual >= 1.0) $fatal(1, "hemqad_model: %s: residual %g", file, residual);
    if (hold_cap <= 0.0 || hold_plate < 0.0 || hold_node < 0.0)
      $fatal(1, "hemqad_model: %s: hold capacitors %g %g %g", file, hold_cap, hold_plate, hold_node);
  endtask

  // OTA input error against its differential output, on a uniform grid, linear between its points
  // and along its end segments beyond them; zero without a table, which is infinite gain
  function automatic real input_error(input real vout);
    real place;
    int i;
    if (points < 2) return 0.0;
    place = (vout - ota_out[0]) / ota_step;
    i = int'($floor(place));
    if (i < 0) i = 0;
    if (i > points - 2) i = points - 2;
    return ota_in[i] + (ota_in[i+1] - ota_in[i]) * (place - i);
  endfunction

  // Charge balance of a dump: Ci v + Ctotal g(v) = right side, with the summing node at -g(v).
  // g is far below v / 100, so three substitutions converge.
  function automatic real integrate(input real v_old, input real c_int, input real c_sum,
                                    input real c_in, input real charge_in);
    real right, v;
    right = c_int * v_old + (c_int + c_sum) * input_error(v_old) + charge_in;
    v = right / c_int;
    for (int n = 0; n < 3; n++) v = (right - (c_int + c_sum + c_in) * input_error(v)) / c_int;
    return v;
  endfunction

  // Flip-around hold: the pair's sampled charge meets the summing node, which keeps its own
  // charge (wire and OTA gate) from the other pair's hold, while the pair's bottom-plate wire
  // comes from vcmi. The summing node sits at -g(v) as in an integrator.
  function automatic real hold_output(input real sampled);
    real right, v;
    if (!hold_ota) return sampled;
    right = hold_cap * sampled + hold_node * hold_error;
    v = sampled;
    for (int n = 0; n < 4; n++) v = (right - (hold_cap + hold_plate + hold_node) * input_error(v)) / hold_cap;
    return v;
  endfunction

  function automatic real settle(input real target, input real seen);
    return target - residual * (target - seen);
  endfunction

  // two nodes share: both take the charge-weighted mean
  task automatic share(input int j);
    real level_p, level_n;
    level_p = (cap_p[j-1] * vp[j-1] + cap_p[j] * vp[j]) / (cap_p[j-1] + cap_p[j]);
    level_n = (cap_n[j-1] * vn[j-1] + cap_n[j] * vn[j]) / (cap_n[j-1] + cap_n[j]);
    vp[j-1] = level_p; vp[j] = level_p;
    vn[j-1] = level_n; vn[j] = level_n;
    bits[j] = bits[j-1];
    bits[j][j-1] = level_bit[j];
    known[j] = known[j-1] && known[j];
  endtask

  task automatic precharge(input int j);
    logic value;
    value = s[j-1];
    level_bit[j] = value;
    precharged[j] = 1'b1;
    known[j] = (value === 1'b0 || value === 1'b1);
    vp[j] = (value === 1'b1) ? refp : refn;
    vn[j] = (value === 1'b1) ? refn : refp;
  endtask

  // c9 shares with both input halves, whose top plates wait at vcm, and the share adds its charge
  task automatic output_share();
    real c_input, level_p, level_n;
    c_input = input_a + input_b + input_extra;
    level_p = (cap_p[Last] * vp[Last] + c_input * vcm + charge_p0 + charge_p1 * (vp[Last] - vcm))
              / (cap_p[Last] + c_input);
    level_n = (cap_n[Last] * vn[Last] + c_input * vcm + charge_n0 + charge_n1 * (vn[Last] - vcm))
              / (cap_n[Last] + c_input);
    vp[Last] = level_p;
    vn[Last] = level_n;
    share_diff = level_p - level_n;
    word = bits[Last];
    word_valid = known[Last];
  endtask

  // first integrator dumps one input half and the loop capacitor (fa)
  task automatic first_integrator(input real c_half);
    v1 = integrate(v1, integrator1, summing1, c_half + loop_cap, c_half * share_diff + loop_cap * loop_sample);
    v1_seen = settle(v1, v1_seen);
    y_seen = settle(y, y_seen);
    forward_sample = v1_seen;
    damping_sample = -y_seen;
    hold_next = y_seen;
  endtask

  // second integrator dumps the forward and damping capacitors (fb)
  task automatic second_integrator();
    y = integrate(y, integrator2, summing2, forward + damping, forward * forward_sample + damping * damping_sample);
    y_seen = settle(y, y_seen);
    v1_seen = settle(v1, v1_seen);
    loop_sample = -y_seen;
  endtask

  task automatic quarter_actions(input int quarter);
    // reset capacitor, idle in q0
    if (quarter == 3) share(1);
    else if (quarter != 0) begin
      vp[0] = refn; vn[0] = refn;
      bits[0] = '0;
      known[0] = 1'b1;
      precharged[0] = 1'b1;
    end

    // ck idles in quarter k + 1, precharges in k + 2 and shares with c(k-1) in k + 3, modulo 4
    for (int k = 0; k < 10; k++) begin
      if ((k + 2) % 4 == quarter) precharge(k + 1);
      else if (k > 0 && (k + 3) % 4 == quarter) share(k + 1);
    end

    // filter
    case (quarter)
      0: first_integrator(input_b);
      1: begin output_share(); second_integrator(); end
      2: first_integrator(input_a);
      3: second_integrator();
    endcase
  endtask

  // start-up
  initial begin
    string file;
    out = 0.0;
    word = '0;
    word_valid = 1'b0;
    for (int j = 0; j <= Last; j++) begin
      cap_p[j] = 0.98e-12; cap_n[j] = 0.98e-12;
      vp[j] = vcm; vn[j] = vcm;
      bits[j] = '0; level_bit[j] = 1'b0; known[j] = 1'b0; precharged[j] = 1'b0;
    end
    if ($value$plusargs("params=%s", file)) begin
      load_parameters(file);
      for (int j = 0; j <= Last; j++) begin vp[j] = vcm; vn[j] = vcm; end
    end
    if ($value$plusargs("draw=%d", draw)) begin
      if (draw < 1 || draw > draws) $fatal(1, "hemqad_model: draw %0d of %0d", draw, draws);
      for (int j = 0; j <= Last; j++) begin
        cap_p[j] += mismatch_p[(draw - 1) * (Last + 1) + j];
        cap_n[j] += mismatch_n[(draw - 1) * (Last + 1) + j];
      end
    end
  end

  always @(posedge clk1) started <= 1'b1;

  // Every action of a quarter is taken at its middle, clear of the clock and s edges.
  always @(clk2) begin
    if (clk2 === 1'b0) begin
      out = hold_output(hold_next);
      hold_error = input_error(out);
    end
    #(Quarter / 2);
    if (started)
      case ({clk1, clk2})
        2'b11: quarter_actions(0);
        2'b10: quarter_actions(1);
        2'b01: quarter_actions(2);
        2'b00: quarter_actions(3);
        default: ;
      endcase
  end

endmodule
