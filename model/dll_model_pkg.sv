// Parameters of the real-number model: file reader, tables and their interpolation
`timescale 1fs/1fs

package dll_model_pkg;

  localparam int BANDS = 512;
  localparam int NV_MAX = 32;
  localparam int NT_MAX = 8;
  localparam int SCALARS = 19;
  // rx_vdd_sens, line_vdd_sens, tap_vdd_sens: all or none, since older sets have none
  localparam int SUPPLY_SCALARS = 3;
  // preset_tau_fast, preset_tau_middle, preset_tau_slow: all or none, since older sets have none
  localparam int PRESET_SCALARS = 3;
  localparam int ALL_SCALARS = SCALARS + SUPPLY_SCALARS + PRESET_SCALARS;

  // scalars, in the order of the parameter file
  real vdd, cf, vhi, vlo, vpf, vpm, vps;
  real cmp_hi_threshold, cmp_hi_sense, cmp_lo_threshold, cmp_lo_sense;
  real pd_offset, pd_latency, pd_low_edge, pd_high_edge;
  real tap_offset, rx_duty, timing_noise_rms, noise_seed;
  real rx_vdd_sens, line_vdd_sens, tap_vdd_sens;
  bit  supply_known = 0;
  real preset_tau_fast, preset_tau_middle, preset_tau_slow;
  bit  preset_known = 0;

  // tables
  int  line_nv, line_nt, pump_nv, pump_nt;
  real line_v [0:NV_MAX-1];
  real line_t [0:NT_MAX-1];
  real line_d [0:NT_MAX-1][0:NV_MAX-1][0:BANDS-1];
  // dD/dv at each table point, set by line_slopes() from the table alone
  real line_k [0:NT_MAX-1][0:NV_MAX-1][0:BANDS-1];
  real pump_v [0:NV_MAX-1];
  real pump_t [0:NT_MAX-1];
  real pump_up [0:NT_MAX-1][0:NV_MAX-1];
  real pump_down [0:NT_MAX-1][0:NV_MAX-1];
  real pump_leak [0:NT_MAX-1][0:NV_MAX-1];

  bit loaded = 0;

  // bookkeeping of the reader
  string field0, field1, field2, field3, field4, field5, field6;
  int  line_d_count;
  int  line_d_top [0:1];
  int  pump_top [0:2][0:1];
  bit  scalar_seen [0:ALL_SCALARS-1];
  real scalar_value [0:ALL_SCALARS-1];
  bit  count_seen [0:3];
  int  count_value [0:3];
  bit  line_v_seen [0:NV_MAX-1];
  bit  line_t_seen [0:NT_MAX-1];
  bit  pump_v_seen [0:NV_MAX-1];
  bit  pump_t_seen [0:NT_MAX-1];
  bit  line_d_seen [0:NT_MAX-1][0:NV_MAX-1][0:BANDS-1];
  bit  pump_seen [0:2][0:NT_MAX-1][0:NV_MAX-1];

  function automatic string scalar_name(int id);
    case (id)
      0: return "vdd";
      1: return "cf";
      2: return "vhi";
      3: return "vlo";
      4: return "vpf";
      5: return "vpm";
      6: return "vps";
      7: return "cmp_hi_threshold";
      8: return "cmp_hi_sense";
      9: return "cmp_lo_threshold";
      10: return "cmp_lo_sense";
      11: return "pd_offset";
      12: return "pd_latency";
      13: return "pd_low_edge";
      14: return "pd_high_edge";
      15: return "tap_offset";
      16: return "rx_duty";
      17: return "timing_noise_rms";
      18: return "noise_seed";
      19: return "rx_vdd_sens";
      20: return "line_vdd_sens";
      21: return "tap_vdd_sens";
      22: return "preset_tau_fast";
      23: return "preset_tau_middle";
      24: return "preset_tau_slow";
      default: return "";
    endcase
  endfunction

  function automatic int scalar_id(string name);
    for (int id = 0; id < ALL_SCALARS; id++)
      if (scalar_name(id) == name) return id;
    return -1;
  endfunction

  // Number of integer indices in front of the value, -1 for an unknown name
  function automatic int index_count(string name);
    if (name == "line_d") return 3;
    if (scalar_id(name) >= 0) return 0;
    if (name == "line_nv" || name == "line_nt" || name == "pump_nv" || name == "pump_nt") return 0;
    if (name == "line_v" || name == "line_t" || name == "pump_v" || name == "pump_t") return 1;
    if (name == "pump_up" || name == "pump_down" || name == "pump_leak") return 2;
    return -1;
  endfunction

  function automatic void store(string path, int number, string name, int index0, int index1, int index2,
                               real value);
    int index [0:2];
    int id;
    int count;
    index[0] = index0;
    index[1] = index1;
    index[2] = index2;

    // the bulk of a file, first
    if (name == "line_d") begin
      if (index[0] >= NT_MAX || index[1] >= NV_MAX || index[2] >= BANDS)
        $fatal(1, "%s:%0d: line_d index out of range", path, number);
      if (line_d_seen[index[0]][index[1]][index[2]])
        $fatal(1, "%s:%0d: line_d %0d %0d %0d is given twice", path, number, index[0], index[1], index[2]);
      line_d_seen[index[0]][index[1]][index[2]] = 1;
      line_d[index[0]][index[1]][index[2]] = value;
      line_d_count++;
      if (index[0] > line_d_top[0]) line_d_top[0] = index[0];
      if (index[1] > line_d_top[1]) line_d_top[1] = index[1];
      return;
    end

    id = scalar_id(name);
    if (id >= 0) begin
      if (scalar_seen[id]) $fatal(1, "%s:%0d: %s is given twice", path, number, name);
      scalar_seen[id] = 1;
      scalar_value[id] = value;
      return;
    end

    if (index_count(name) == 0) begin
      id = name == "line_nv" ? 0 : name == "line_nt" ? 1 : name == "pump_nv" ? 2 : 3;
      count = int'(value);
      if (real'(count) != value || count < 1 || count > (id % 2 ? NT_MAX : NV_MAX))
        $fatal(1, "%s:%0d: %s = %g is not a count the model takes", path, number, name, value);
      if (count_seen[id]) $fatal(1, "%s:%0d: %s is given twice", path, number, name);
      count_seen[id] = 1;
      count_value[id] = count;
    end else if (name == "line_v" || name == "pump_v") begin
      if (index[0] >= NV_MAX) $fatal(1, "%s:%0d: %s index %0d is too large", path, number, name, index[0]);
      if (name == "line_v") begin
        if (line_v_seen[index[0]]) $fatal(1, "%s:%0d: %s %0d is given twice", path, number, name, index[0]);
        line_v_seen[index[0]] = 1;
        line_v[index[0]] = value;
      end else begin
        if (pump_v_seen[index[0]]) $fatal(1, "%s:%0d: %s %0d is given twice", path, number, name, index[0]);
        pump_v_seen[index[0]] = 1;
        pump_v[index[0]] = value;
      end
    end else if (name == "line_t" || name == "pump_t") begin
      if (index[0] >= NT_MAX) $fatal(1, "%s:%0d: %s index %0d is too large", path, number, name, index[0]);
      if (name == "line_t") begin
        if (line_t_seen[index[0]]) $fatal(1, "%s:%0d: %s %0d is given twice", path, number, name, index[0]);
        line_t_seen[index[0]] = 1;
        line_t[index[0]] = value;
      end else begin
        if (pump_t_seen[index[0]]) $fatal(1, "%s:%0d: %s %0d is given twice", path, number, name, index[0]);
        pump_t_seen[index[0]] = 1;
        pump_t[index[0]] = value;
      end
    end else begin
      id = name == "pump_up" ? 0 : name == "pump_down" ? 1 : 2;
      if (index[0] >= NT_MAX || index[1] >= NV_MAX)
        $fatal(1, "%s:%0d: %s index out of range", path, number, name);
      if (pump_seen[id][index[0]][index[1]])
        $fatal(1, "%s:%0d: %s %0d %0d is given twice", path, number, name, index[0], index[1]);
      pump_seen[id][index[0]][index[1]] = 1;
      case (id)
        0: pump_up[index[0]][index[1]] = value;
        1: pump_down[index[0]][index[1]] = value;
        default: pump_leak[index[0]][index[1]] = value;
      endcase
    end
  endfunction

  function automatic string field(int k);
    case (k)
      0: return field0;
      1: return field1;
      2: return field2;
      3: return field3;
      4: return field4;
      5: return field5;
      default: return field6;
    endcase
  endfunction

  // A comment starts at a word that begins with '#'. Splitting with $sscanf keeps the read of a
  // 15,000-line file to about a second, where a loop over characters took ten.
  function automatic void parse_line(string path, int number, string text);
    int count, indices, whole;
    int index [0:2];
    string name, word, rest;
    real value;

    count = $sscanf(text, "%s %s %s %s %s %s %s", field0, field1, field2, field3, field4, field5, field6);
    if (count < 0) count = 0;
    for (int k = 0; k < count; k++) begin
      word = field(k);
      if (word.len() > 0 && word[0] == "#") begin
        count = k;
        break;
      end
    end
    if (count == 0) return;

    name = field(0);
    indices = index_count(name);
    if (indices < 0) $fatal(1, "%s:%0d: unknown entry '%s'", path, number, name);
    if (count != indices + 2)
      $fatal(1, "%s:%0d: %s takes %0d indices and one value", path, number, name, indices);
    index[0] = 0;
    index[1] = 0;
    index[2] = 0;
    for (int k = 0; k < indices; k++) begin
      word = field(1 + k);
      rest = "";
      if ($sscanf(word, "%d%s", whole, rest) != 1 || whole < 0 || word[0] == "+")
        $fatal(1, "%s:%0d: index '%s' is not a whole number", path, number, word);
      index[k] = whole;
    end
    word = field(count - 1);
    rest = "";
    if ($sscanf(word, "%g%s", value, rest) != 1 || value != value || value > 1.0e300 || value < -1.0e300)
      $fatal(1, "%s:%0d: '%s' is not a number", path, number, word);
    store(path, number, name, index[0], index[1], index[2], value);
  endfunction

  function automatic string grid_name(int which);
    case (which)
      0: return "line_v";
      1: return "line_t";
      2: return "pump_v";
      default: return "pump_t";
    endcase
  endfunction

  function automatic real grid_value(int which, int i);
    case (which)
      0: return line_v[i];
      1: return line_t[i];
      2: return pump_v[i];
      default: return pump_t[i];
    endcase
  endfunction

  function automatic bit grid_seen(int which, int i);
    case (which)
      0: return line_v_seen[i];
      1: return line_t_seen[i];
      2: return pump_v_seen[i];
      default: return pump_t_seen[i];
    endcase
  endfunction

  function automatic void check_grid(int which, int count);
    int size = which % 2 ? NT_MAX : NV_MAX;
    for (int i = 0; i < size; i++) begin
      if (i < count && !grid_seen(which, i)) $fatal(1, "parameters: missing entry %s %0d", grid_name(which), i);
      if (i >= count && grid_seen(which, i))
        $fatal(1, "parameters: %s %0d lies outside its table size", grid_name(which), i);
      if (i > 0 && i < count && grid_value(which, i) <= grid_value(which, i - 1))
        $fatal(1, "parameters: %s must be ascending", grid_name(which));
    end
  endfunction

  function automatic string pump_name(int id);
    case (id)
      0: return "pump_up";
      1: return "pump_down";
      default: return "pump_leak";
    endcase
  endfunction

  function automatic void check_complete();
    for (int id = 0; id < SCALARS; id++)
      if (!scalar_seen[id]) $fatal(1, "parameters: missing entry %s", scalar_name(id));
    supply_known = 0;
    for (int id = SCALARS; id < SCALARS + SUPPLY_SCALARS; id++)
      if (scalar_seen[id]) supply_known = 1;
    if (supply_known)
      for (int id = SCALARS; id < SCALARS + SUPPLY_SCALARS; id++)
        if (!scalar_seen[id])
          $fatal(1, "parameters: missing entry %s (the supply entries come all together)", scalar_name(id));
    preset_known = 0;
    for (int id = SCALARS + SUPPLY_SCALARS; id < ALL_SCALARS; id++)
      if (scalar_seen[id]) preset_known = 1;
    if (preset_known)
      for (int id = SCALARS + SUPPLY_SCALARS; id < ALL_SCALARS; id++)
        if (!scalar_seen[id])
          $fatal(1, "parameters: missing entry %s (the preset entries come all together)", scalar_name(id));
    for (int id = 0; id < 4; id++)
      if (!count_seen[id])
        $fatal(1, "parameters: missing entry %s", id == 0 ? "line_nv" : id == 1 ? "line_nt" : id == 2 ? "pump_nv" : "pump_nt");
    line_nv = count_value[0];
    line_nt = count_value[1];
    pump_nv = count_value[2];
    pump_nt = count_value[3];

    check_grid(0, line_nv);
    check_grid(1, line_nt);
    check_grid(2, pump_nv);
    check_grid(3, pump_nt);

    // no duplicates were taken, so the count and the highest indices prove a full table
    if (line_d_top[0] >= line_nt || line_d_top[1] >= line_nv)
      $fatal(1, "parameters: a line_d entry lies outside its table size");
    if (line_d_count != line_nt * line_nv * BANDS)
      for (int j = 0; j < line_nt; j++)
        for (int i = 0; i < line_nv; i++)
          for (int b = 0; b < BANDS; b++)
            if (!line_d_seen[j][i][b]) $fatal(1, "parameters: missing entry line_d %0d %0d %0d", j, i, b);
    for (int id = 0; id < 3; id++) begin
      if (pump_top[id][0] >= pump_nt || pump_top[id][1] >= pump_nv)
        $fatal(1, "parameters: a %s entry lies outside its table size", pump_name(id));
      for (int j = 0; j < pump_nt; j++)
        for (int i = 0; i < pump_nv; i++)
          if (!pump_seen[id][j][i]) $fatal(1, "parameters: missing entry %s %0d %0d", pump_name(id), j, i);
    end
  endfunction

  function automatic void load(string path);
    int fd;
    int number = 0;
    string text;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "parameters: cannot open '%s'", path);
    while ($fgets(text, fd) > 0) begin
      number++;
      parse_line(path, number, text);
    end
    $fclose(fd);
    check_complete();

    vdd = scalar_value[0];
    cf = scalar_value[1];
    vhi = scalar_value[2];
    vlo = scalar_value[3];
    vpf = scalar_value[4];
    vpm = scalar_value[5];
    vps = scalar_value[6];
    cmp_hi_threshold = scalar_value[7];
    cmp_hi_sense = scalar_value[8];
    cmp_lo_threshold = scalar_value[9];
    cmp_lo_sense = scalar_value[10];
    pd_offset = scalar_value[11];
    pd_latency = scalar_value[12];
    pd_low_edge = scalar_value[13];
    pd_high_edge = scalar_value[14];
    tap_offset = scalar_value[15];
    rx_duty = scalar_value[16];
    timing_noise_rms = scalar_value[17];
    noise_seed = scalar_value[18];
    rx_vdd_sens = supply_known ? scalar_value[19] : 0.0;
    line_vdd_sens = supply_known ? scalar_value[20] : 0.0;
    tap_vdd_sens = supply_known ? scalar_value[21] : 0.0;
    preset_tau_fast = preset_known ? scalar_value[22] : 0.0;
    preset_tau_middle = preset_known ? scalar_value[23] : 0.0;
    preset_tau_slow = preset_known ? scalar_value[24] : 0.0;

    // values the model cannot run on
    if (!(vdd > 0.0) || !(cf > 0.0)) $fatal(1, "parameters: vdd and cf must be positive");
    if (pd_latency != real'(int'(pd_latency)) || pd_latency < 1 || pd_latency > 8)
      $fatal(1, "parameters: pd_latency = %g must be a whole number of cycles from 1 to 8", pd_latency);
    if (!(pd_low_edge > 0.0 && pd_low_edge < 1.0 && pd_high_edge > 1.0 && pd_high_edge < 2.0))
      $fatal(1, "parameters: detector window edges %g and %g are out of order", pd_low_edge, pd_high_edge);
    if (cmp_hi_sense * cmp_hi_sense != 1.0 || cmp_lo_sense * cmp_lo_sense != 1.0)
      $fatal(1, "parameters: comparator senses must be +1 or -1");
    if (!(rx_duty > 0.0 && rx_duty < 1.0)) $fatal(1, "parameters: rx_duty = %g is outside (0, 1)", rx_duty);
    if (timing_noise_rms < 0.0) $fatal(1, "parameters: timing_noise_rms is negative");
    if (noise_seed != real'(int'(noise_seed))) $fatal(1, "parameters: noise_seed must be a whole number");
    if (preset_known && !(preset_tau_fast > 0.0 && preset_tau_middle > 0.0 && preset_tau_slow > 0.0))
      $fatal(1, "parameters: the preset time constants must be positive");
    line_slopes();
    loaded = 1;
  endfunction

  // Slopes of the monotone cubic (Fritsch and Carlson) through D(v) of every band and table
  // temperature. The line's Kd rises several times towards the starved end, and a straight
  // segment between points made it jump at each one, so a lock point's pump step depended on
  // which side of a point it fell. With two points the cubic is the straight line.
  function automatic void line_slopes();
    real width [0:NV_MAX-2];
    real secant [0:NV_MAX-2];
    real near, far, end_slope;
    for (int i = 0; i < line_nv - 1; i++) width[i] = line_v[i + 1] - line_v[i];
    for (int j = 0; j < line_nt; j++)
      for (int b = 0; b < BANDS; b++) begin
        for (int i = 0; i < line_nv; i++) line_k[j][i][b] = 0.0;
        if (line_nv < 2) continue;
        for (int i = 0; i < line_nv - 1; i++) begin
          secant[i] = (line_d[j][i + 1][b] - line_d[j][i][b]) / width[i];
          if (!(secant[i] < 0.0))
            $fatal(1, "parameters: line_d %0d %0d %0d to %0d must fall as vctrl rises", j, i, b, i + 1);
        end
        if (line_nv == 2) begin
          line_k[j][0][b] = secant[0];
          line_k[j][1][b] = secant[0];
          continue;
        end

        // inner points: weighted harmonic mean of the two secants
        for (int i = 1; i < line_nv - 1; i++) begin
          near = 2.0 * width[i] + width[i - 1];
          far = width[i] + 2.0 * width[i - 1];
          line_k[j][i][b] = (near + far) / (near / secant[i - 1] + far / secant[i]);
        end

        // ends: three-point formula, kept to the end secant's sign
        end_slope = ((2.0 * width[0] + width[1]) * secant[0] - width[0] * secant[1]) / (width[0] + width[1]);
        line_k[j][0][b] = end_slope > 0.0 ? 0.0 : end_slope;
        end_slope = ((2.0 * width[line_nv - 2] + width[line_nv - 3]) * secant[line_nv - 2]
                     - width[line_nv - 2] * secant[line_nv - 3]) / (width[line_nv - 2] + width[line_nv - 3]);
        line_k[j][line_nv - 1][b] = end_slope > 0.0 ? 0.0 : end_slope;
      end
  endfunction

  // Interpolation reads the arrays directly, because a function call per grid point made the
  // model three times slower in Icarus.

  // D(b, v, temp): cubic Hermite in v on the slopes of line_slopes(), linear in temp, held at
  // the table ends
  function automatic real line_delay(int band, real v, real temp);
    int i = 0;
    int j = 0;
    real wv = 0.0;
    real wt = 0.0;
    real width = 0.0;
    real h00 = 1.0, h10 = 0.0, h01 = 0.0, h11 = 0.0;
    real low, high;
    if (line_nv > 1) begin
      while (i < line_nv - 2 && line_v[i + 1] < v) i++;
      width = line_v[i + 1] - line_v[i];
      wv = (v - line_v[i]) / width;
      wv = wv < 0.0 ? 0.0 : wv > 1.0 ? 1.0 : wv;
      h01 = wv * wv * (3.0 - 2.0 * wv);
      h00 = 1.0 - h01;
      h10 = wv * (1.0 - wv) * (1.0 - wv) * width;
      h11 = wv * wv * (wv - 1.0) * width;
    end
    if (line_nt > 1) begin
      while (j < line_nt - 2 && line_t[j + 1] < temp) j++;
      wt = (temp - line_t[j]) / (line_t[j + 1] - line_t[j]);
      wt = wt < 0.0 ? 0.0 : wt > 1.0 ? 1.0 : wt;
    end
    low = h00 * line_d[j][i][band] + h10 * line_k[j][i][band];
    if (wv > 0.0) low = low + h01 * line_d[j][i + 1][band] + h11 * line_k[j][i + 1][band];
    if (wt == 0.0) return low;
    high = h00 * line_d[j + 1][i][band] + h10 * line_k[j + 1][i][band];
    if (wv > 0.0) high = high + h01 * line_d[j + 1][i + 1][band] + h11 * line_k[j + 1][i + 1][band];
    return low + wt * (high - low);
  endfunction

  // Icp(v, temp) of one table: 0 up, 1 down, 2 leakage
  function automatic real pump_entry(int kind, int j, int i);
    return kind == 0 ? pump_up[j][i] : kind == 1 ? pump_down[j][i] : pump_leak[j][i];
  endfunction

  function automatic real pump_current(int kind, real v, real temp);
    int i = 0;
    int j = 0;
    real wv = 0.0;
    real wt = 0.0;
    real low, high;
    if (pump_nv > 1) begin
      while (i < pump_nv - 2 && pump_v[i + 1] < v) i++;
      wv = (v - pump_v[i]) / (pump_v[i + 1] - pump_v[i]);
      wv = wv < 0.0 ? 0.0 : wv > 1.0 ? 1.0 : wv;
    end
    if (pump_nt > 1) begin
      while (j < pump_nt - 2 && pump_t[j + 1] < temp) j++;
      wt = (temp - pump_t[j]) / (pump_t[j + 1] - pump_t[j]);
      wt = wt < 0.0 ? 0.0 : wt > 1.0 ? 1.0 : wt;
    end
    low = pump_entry(kind, j, i);
    if (wv > 0.0) low = low + wv * (pump_entry(kind, j, i + 1) - low);
    if (wt == 0.0) return low;
    high = pump_entry(kind, j + 1, i);
    if (wv > 0.0) high = high + wv * (pump_entry(kind, j + 1, i + 1) - high);
    return low + wt * (high - low);
  endfunction

endpackage
