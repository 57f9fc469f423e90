`timescale 1ns / 1ps

module lynsa_model (
    input  logic [16:0] EN,
    input  logic [16:0] HI,
    output real         amplitude,
    output real         phase
);

  localparam real PI = 3.14159265358979323846;
  localparam int UNITS = 17;
  localparam int MOST_CELLS = 64;
  localparam int MOST_POINTS = 16;

  typedef enum logic [1:0] {IDLE, ON_VDD, ON_VDD2} cell_state;

  // Plate tables. Idle and VDD plates below code 64 follow the share of the
  // array's capacitance that is enabled, and VDD and VDD2 plates above it the
  // share that is on VDD2, because VDD2 cells driving TOP turn a VDD plate's current.
  typedef enum logic [1:0] {IDLE_PATH, VDD_LOWER, VDD_UPPER, VDD2_PATH} plate_path;
  localparam int PATHS = 4;

  // Icarus has neither unpacked structs nor output arguments of functions, so
  // a phasor packs the bits of its real and imaginary parts into one vector.
  typedef logic [1:0][63:0] phasor;

  function automatic phasor phasor_of(input real re, input real im);
    return {$realtobits(re), $realtobits(im)};
  endfunction

  // Read a part by a variable index, which keeps Verilator from calling the other half unused.
  function automatic real part(input phasor z, input bit imaginary);
    return $bitstoreal(z[!imaginary]);
  endfunction

  function automatic real real_part(input phasor z);
    return part(z, 1'b0);
  endfunction

  function automatic real imaginary_part(input phasor z);
    return part(z, 1'b1);
  endfunction

  function automatic phasor polar(input real size, input real degrees);
    return phasor_of(size * $cos(degrees * PI / 180.0), size * $sin(degrees * PI / 180.0));
  endfunction

  function automatic phasor add(input phasor a, input phasor b);
    return phasor_of(real_part(a) + real_part(b), imaginary_part(a) + imaginary_part(b));
  endfunction

  function automatic phasor multiply(input phasor a, input phasor b);
    return phasor_of(real_part(a) * real_part(b) - imaginary_part(a) * imaginary_part(b),
                     real_part(a) * imaginary_part(b) + imaginary_part(a) * real_part(b));
  endfunction

  function automatic phasor inverse(input phasor z);
    real size = real_part(z) * real_part(z) + imaginary_part(z) * imaginary_part(z);
    return phasor_of(real_part(z) / size, -imaginary_part(z) / size);
  endfunction

  function automatic phasor divide(input phasor a, input phasor b);
    return multiply(a, inverse(b));
  endfunction

  function automatic real magnitude(input phasor z);
    return $hypot(real_part(z), imaginary_part(z));
  endfunction

  function automatic real angle(input phasor z);
    return $atan2(imaginary_part(z), real_part(z)) * 180.0 / PI;
  endfunction

  // Scalars of the parameter file
  typedef enum int {
    FREQUENCY, SUPPLY_VDD, SUPPLY_VDD2, TOP_CAPACITANCE, SERIES_INDUCTANCE, QUALITY,
    MATCH_CAPACITANCE, LOAD_RESISTANCE, BANK_CONDUCTANCE, BANK_SUSCEPTANCE, SCALARS
  } scalar;

  function automatic string scalar_name(input int index);
    case (index)
      FREQUENCY:         return "frequency";
      SUPPLY_VDD:        return "vdd";
      SUPPLY_VDD2:       return "vdd2";
      TOP_CAPACITANCE:   return "top_capacitance";
      SERIES_INDUCTANCE: return "series_inductance";
      QUALITY:           return "quality";
      MATCH_CAPACITANCE: return "match_capacitance";
      LOAD_RESISTANCE:   return "load_resistance";
      BANK_CONDUCTANCE:  return "bank_conductance";
      BANK_SUSCEPTANCE:  return "bank_susceptance";
      default:           return "";
    endcase
  endfunction

  // Icarus miscompares strings in a case statement, so compare one by one.
  function automatic int path_index(input string name);
    if (name == "idle") return int'(IDLE_PATH);
    if (name == "vdd_lower") return int'(VDD_LOWER);
    if (name == "vdd_upper") return int'(VDD_UPPER);
    if (name == "vdd2") return int'(VDD2_PATH);
    return -1;
  endfunction

  function automatic int scalar_index(input string name);
    for (int index = 0; index < SCALARS; index++)
      if (scalar_name(index) == name) return index;
    return -1;
  endfunction

  // Words of a line. Take every control character as a space, because Icarus reads "\r" as "r".
  function automatic bit is_space(input logic [7:0] character);
    return character <= " ";
  endfunction

  function automatic int word_count(input string line);
    int count = 0;
    for (int position = 0; position < line.len(); position++)
      if (!is_space(line[position]) && (position == 0 || is_space(line[position - 1])))
        count++;
    return count;
  endfunction

  function automatic string word(input string line, input int wanted);
    int count = 0;
    int first = 0;
    for (int position = 0; position < line.len(); position++) begin
      if (!is_space(line[position]) && (position == 0 || is_space(line[position - 1]))) begin
        count++;
        first = position;
      end
      if (count == wanted + 1 && (position + 1 == line.len() || is_space(line[position + 1])))
        return line.substr(first, position);
    end
    return "";
  endfunction

  // Number formats
  function automatic bit is_digit(input logic [7:0] character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_integer(input string text);
    if (text.len() == 0) return 1'b0;
    for (int position = 0; position < text.len(); position++)
      if (!is_digit(text[position])) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == text.len();
  endfunction

  // Parameters as read
  string parameter_file;
  real   value [SCALARS];
  int    cells = 0;
  int    cell_bit [MOST_CELLS];
  real   cell_capacitance [MOST_CELLS];
  bit    given [SCALARS];
  int    unit_cells [UNITS];

  // Plate phasor of each path against its share, MOST_POINTS a path
  int    points [PATHS];
  real   point_share [PATHS * MOST_POINTS];
  real   point_gain [PATHS * MOST_POINTS];
  real   point_phase [PATHS * MOST_POINTS];

  // Network at the carrier
  real   omega;
  phasor top_admittance;
  phasor load_admittance;
  phasor divider;

  task automatic require_positive(input int index);
    if (!(value[index] > 0.0))
      $fatal(1, "lynsa_model: %s: %s must be positive", parameter_file, scalar_name(index));
  endtask

  task automatic read_cell(input string line, input int line_number);
    string unit = word(line, 1);
    string number = word(line, 2);
    int bit_number;
    if (word_count(line) != 3 || !is_integer(unit) || !is_number(number))
      $fatal(1, "lynsa_model: %s line %0d: cell needs a unit bit and a capacitance",
             parameter_file, line_number);
    bit_number = unit.atoi();
    if (bit_number >= UNITS)
      $fatal(1, "lynsa_model: %s line %0d: cell on unit bit %0d, which does not exist",
             parameter_file, line_number, bit_number);
    if (cells == MOST_CELLS)
      $fatal(1, "lynsa_model: %s line %0d: more than %0d cells", parameter_file, line_number, MOST_CELLS);
    cell_bit[cells] = bit_number;
    cell_capacitance[cells] = number.atoreal();
    if (!(cell_capacitance[cells] > 0.0))
      $fatal(1, "lynsa_model: %s line %0d: cell capacitance must be positive", parameter_file, line_number);
    unit_cells[bit_number]++;
    cells++;
  endtask

  task automatic read_point(input string line, input int line_number);
    int path = path_index(word(line, 1));
    string share = word(line, 2);
    string gain = word(line, 3);
    string degrees = word(line, 4);
    int index;
    if (word_count(line) != 5 || path < 0 || !is_number(share) || !is_number(gain) || !is_number(degrees))
      $fatal(1, "lynsa_model: %s line %0d: point needs a path, a share, a gain and a phase",
             parameter_file, line_number);
    if (points[path] == MOST_POINTS)
      $fatal(1, "lynsa_model: %s line %0d: more than %0d points on one path", parameter_file, line_number,
             MOST_POINTS);
    index = path * MOST_POINTS + points[path];
    point_share[index] = share.atoreal();
    point_gain[index] = gain.atoreal();
    point_phase[index] = degrees.atoreal();
    if (!(point_share[index] >= 0.0) || !(point_gain[index] >= 0.0))
      $fatal(1, "lynsa_model: %s line %0d: a point's share and gain must not be negative",
             parameter_file, line_number);
    if (points[path] > 0 && !(point_share[index] > point_share[index - 1]))
      $fatal(1, "lynsa_model: %s line %0d: points of a path must rise in share", parameter_file,
             line_number);
    points[path]++;
  endtask

  task automatic read_scalar(input string line, input int line_number);
    string name = word(line, 0);
    string number = word(line, 1);
    int index = scalar_index(name);
    if (index < 0)
      $fatal(1, "lynsa_model: %s line %0d: unknown name %s", parameter_file, line_number, name);
    if (given[index])
      $fatal(1, "lynsa_model: %s line %0d: %s given twice", parameter_file, line_number, name);
    if (word_count(line) != 2 || !is_number(number))
      $fatal(1, "lynsa_model: %s line %0d: unreadable value of %s", parameter_file, line_number, name);
    value[index] = number.atoreal();
    given[index] = 1'b1;
  endtask

  task automatic read_parameters();
    string line;
    int line_number = 0;
    int file;

    if (!$value$plusargs("model_parameters=%s", parameter_file))
      $fatal(1, "lynsa_model: no parameter file, give +model_parameters=PATH");
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "lynsa_model: cannot open %s", parameter_file);
    for (int index = 0; index < SCALARS; index++) given[index] = 1'b0;
    for (int unit = 0; unit < UNITS; unit++) unit_cells[unit] = 0;
    for (int path = 0; path < PATHS; path++) points[path] = 0;

    // Lines, blank ones and comments skipped
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (word_count(line) == 0 || line.substr(0, 0) == "#") begin
      end else if (word(line, 0) == "cell") begin
        read_cell(line, line_number);
      end else if (word(line, 0) == "point") begin
        read_point(line, line_number);
      end else begin
        read_scalar(line, line_number);
      end
    end
    $fclose(file);

    // Completeness
    for (int index = 0; index < SCALARS; index++)
      if (!given[index])
        $fatal(1, "lynsa_model: %s: missing name %s", parameter_file, scalar_name(index));
    for (int unit = 0; unit < UNITS; unit++)
      if (unit_cells[unit] == 0)
        $fatal(1, "lynsa_model: %s: no cell on unit bit %0d", parameter_file, unit);
    for (int path = 0; path < PATHS; path++)
      if (points[path] < 2)
        $fatal(1, "lynsa_model: %s: fewer than two points on a path", parameter_file);

    // The network divides by these
    require_positive(FREQUENCY);
    require_positive(QUALITY);
    require_positive(MATCH_CAPACITANCE);
    require_positive(LOAD_RESISTANCE);
  endtask

  task automatic build_network();
    phasor series;
    phasor match;
    phasor shunt_admittance;
    phasor shunt;

    omega = 2.0 * PI * value[FREQUENCY];

    // Load seen from TOP
    series = phasor_of(omega * value[SERIES_INDUCTANCE] / value[QUALITY],
                       omega * value[SERIES_INDUCTANCE]);
    match = add(inverse(phasor_of(0.0, omega * value[MATCH_CAPACITANCE])),
                phasor_of(1.0 / (omega * value[MATCH_CAPACITANCE] * value[QUALITY]), 0.0));
    shunt_admittance = add(add(phasor_of(1.0 / value[LOAD_RESISTANCE], 0.0), inverse(match)),
                           phasor_of(value[BANK_CONDUCTANCE], value[BANK_SUSCEPTANCE]));
    shunt = inverse(shunt_admittance);
    load_admittance = inverse(add(series, shunt));
    divider = divide(shunt, add(series, shunt));
    top_admittance = phasor_of(0.0, omega * value[TOP_CAPACITANCE]);
  endtask

  // Icarus 13 gave $isunknown as 1 for known EN and HI after reset, so test every bit instead.
  function automatic bit is_known(input logic [33:0] bits);
    for (int k = 0; k < 34; k++)
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) return 1'b0;
    return 1'b1;
  endfunction

  function automatic cell_state state_of(input logic enable, input logic high);
    if (!enable) return IDLE;
    if (high) return ON_VDD2;
    return ON_VDD;
  endfunction

  // Plate source of a path at a share: gain and phase run straight between
  // the path's points and on along its end segments beyond them.
  function automatic phasor plate_source(input plate_path path, input real share);
    int first = path * MOST_POINTS;
    int below = first;
    real along;
    real gain;
    real degrees;
    while (below < first + points[path] - 2 && share > point_share[below + 1]) below++;
    along = (share - point_share[below]) / (point_share[below + 1] - point_share[below]);
    gain = point_gain[below] + along * (point_gain[below + 1] - point_gain[below]);
    degrees = point_phase[below] + along * (point_phase[below + 1] - point_phase[below]);
    if (gain < 0.0) gain = 0.0;
    return polar(gain * (2.0 / PI) * (path == VDD2_PATH ? value[SUPPLY_VDD2] : value[SUPPLY_VDD]), degrees);
  endfunction

  // Plates at this code's shares, TOP from every cell, then the divider to OUT
  function automatic phasor output_voltage(input logic [16:0] enable, input logic [16:0] high);
    phasor driven = phasor_of(0.0, 0.0);
    phasor total = add(top_admittance, load_admittance);
    phasor admittance;
    phasor source [3];
    real array = 0.0;
    real enabled = 0.0;
    real on_vdd2 = 0.0;
    for (int k = 0; k < cells; k++) begin
      array += cell_capacitance[k];
      if (enable[cell_bit[k]]) enabled += cell_capacitance[k];
      if (enable[cell_bit[k]] && high[cell_bit[k]]) on_vdd2 += cell_capacitance[k];
    end
    source[IDLE] = plate_source(IDLE_PATH, enabled / array);
    if (on_vdd2 > 0.0) source[ON_VDD] = plate_source(VDD_UPPER, on_vdd2 / array);
    else source[ON_VDD] = plate_source(VDD_LOWER, enabled / array);
    source[ON_VDD2] = plate_source(VDD2_PATH, on_vdd2 / array);

    for (int k = 0; k < cells; k++) begin
      admittance = phasor_of(0.0, omega * cell_capacitance[k]);
      driven = add(driven, multiply(admittance, source[state_of(enable[cell_bit[k]], high[cell_bit[k]])]));
      total = add(total, admittance);
    end
    return multiply(divide(driven, total), divider);
  endfunction

  // Load at time zero, then follow EN and HI
  initial begin
    phasor voltage;
    read_parameters();
    build_network();
    forever begin
      // Unknown inputs give NaN, so that every comparison with the outputs fails.
      if (is_known({EN, HI})) begin
        voltage = output_voltage(EN, HI);
        amplitude = magnitude(voltage);
        phase = angle(voltage);
      end else begin
        amplitude = $bitstoreal(64'h7ff8_0000_0000_0000);
        phase = amplitude;
      end
      @(EN, HI);
    end
  end

endmodule
