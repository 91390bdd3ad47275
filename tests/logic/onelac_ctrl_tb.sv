// Control logic testbench

`timescale 1ns / 1ps

module onelac_ctrl_tb;

  localparam real PERIOD = 125.0;
  localparam real GUARD  = 2.0;

  logic        clk = 1'b0;
  logic        rst_n, pd, up, dn;
  logic        pd_ana, ev_valid, ev_up, ev_wrap, armed;
  logic [4:0]  sel_hi, sel_lo, ev_level;
  logic [15:0] ev_time;

  onelac_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // Case files
  string folder, name;
  int    failures = 0;

  real   change_time[$];
  int    change_value[$];

  // Expected outputs, one row of FIELDS numbers a line
  localparam int FIELDS = 10;
  localparam int EV_VALID = 5;

  int expected[$];

  function automatic string field_name(int field);
    case (field)
      0: return "cycle";
      1: return "pd_ana";
      2: return "armed";
      3: return "sel_hi";
      4: return "sel_lo";
      5: return "ev_valid";
      6: return "ev_up";
      7: return "ev_level";
      8: return "ev_time";
      default: return "ev_wrap";
    endcase
  endfunction

  function automatic int largest(int field);
    case (field)
      0: return 1000000;
      3, 4, 7: return 31;
      8: return 65535;
      default: return 1;
    endcase
  endfunction

  // Split a line into blank-separated words; a comment ends the line
  function automatic bit blank(byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic int word_count(string line);
    int count = 0;

    for (int i = 0; i < line.len() && line[i] != "#"; i++)
      if (!blank(line[i]) && (i == 0 || blank(line[i - 1]))) count++;
    return count;
  endfunction

  function automatic string word(string line, int index);
    int first = -1;

    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len() && line[i] != "#" && !blank(line[i])) begin
        if (first < 0) first = i;
      end else if (first >= 0) begin
        if (index == 0) return line.substr(first, i - 1);
        index--;
        first = -1;
      end
      if (i < line.len() && line[i] == "#") break;
    end
    return "";
  endfunction

  // Words hold plain decimal integers, and times plain reals
  function automatic bit integer_word(string text);
    if (text.len() == 0 || text.len() > 9) return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] < "0" || text[i] > "9") return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit real_word(string text);
    if (text.len() == 0 || text[0] < "0" || text[0] > "9") return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (!(text[i] >= "0" && text[i] <= "9") && text[i] != "." && text[i] != "e" && text[i] != "E"
          && text[i] != "-" && text[i] != "+")
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic string chomp(string line);
    int last = line.len() - 1;

    while (last >= 0 && (line[last] == "\n" || line[last] == "\r")) last--;
    return line.substr(0, last);
  endfunction

  function automatic bit is_bit(int value);
    return value == 0 || value == 1;
  endfunction

  function automatic bit near_edge(real time_ns);
    real phase = time_ns - PERIOD / 2.0;

    phase = phase - PERIOD * $floor(phase / PERIOD);
    return time_ns > 0.0 && (phase < GUARD || phase > PERIOD - GUARD);
  endfunction

  // Read the input changes
  function automatic bit read_inputs(string path);
    int    file, line_number;
    int    value[4];
    real   time_ns;
    bit    good;
    string line, text;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("%s: cannot open", path);
      return 1'b0;
    end
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (word_count(line) == 0) continue;
      text    = word(line, 0);
      good    = word_count(line) == 5 && real_word(text);
      time_ns = text.atoreal();
      for (int signal = 0; signal < 4; signal++) begin
        text          = word(line, signal + 1);
        value[signal] = text.atoi();
        if (!integer_word(text) || !is_bit(value[signal])) good = 1'b0;
      end
      if (!good || near_edge(time_ns) || (change_time.size() == 0 && time_ns != 0.0)
          || (change_time.size() != 0 && time_ns < change_time[$])) begin
        $display("%s:%0d: bad line: %s", path, line_number, chomp(line));
        $fclose(file);
        return 1'b0;
      end
      change_time.push_back(time_ns);
      change_value.push_back(32'({value[0][0], value[1][0], value[2][0], value[3][0]}));
    end
    $fclose(file);
    if (change_time.size() == 0) begin
      $display("%s: no input changes", path);
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // Read the expected outputs
  function automatic bit read_outputs(string path);
    int    file, line_number, last;
    int    row[FIELDS];
    bit    good;
    string line, text;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("%s: cannot open", path);
      return 1'b0;
    end
    line_number = 0;
    last = -1;
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (word_count(line) == 0) continue;
      good = word_count(line) == FIELDS;
      for (int field = 0; field < FIELDS; field++) begin
        text       = word(line, field);
        row[field] = text.atoi();
        if (!integer_word(text) || row[field] > largest(field)) good = 1'b0;
      end
      if (row[0] <= last) good = 1'b0;
      if (!good) begin
        $display("%s:%0d: bad line: %s", path, line_number, chomp(line));
        $fclose(file);
        return 1'b0;
      end
      last = row[0];
      for (int field = 0; field < FIELDS; field++) expected.push_back(row[field]);
    end
    $fclose(file);
    if (expected.size() == 0) begin
      $display("%s: no expected outputs", path);
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // Compare one cycle with the line starting at index first
  task automatic check(int cycle, int first);
    logic [31:0] got[FIELDS];
    bit          wrong = 1'b0;

    got = '{32'(cycle), 32'(pd_ana), 32'(armed), 32'(sel_hi), 32'(sel_lo), 32'(ev_valid), 32'(ev_up),
           32'(ev_level), 32'(ev_time), 32'(ev_wrap)};

    // Event fields hold their last value between strobes
    for (int field = 1; field < FIELDS; field++) begin
      if (field > EV_VALID && expected[first + EV_VALID] == 0) break;
      if (got[field] !== expected[first + field]) begin
        $display("cycle %0d %s expected %0d got %0d", cycle, field_name(field), expected[first + field],
                 got[field]);
        wrong = 1'b1;
      end
    end

    if (wrong) failures++;
  endtask

  // Run the case
  initial begin
    bit inputs_read, outputs_read;

    if (!$value$plusargs("dir=%s", folder)) folder = "tests/cases/logic";
    if (!$value$plusargs("case=%s", name)) begin
      $display("no case given (+case=NAME)");
      failures = 1;
    end else begin
      inputs_read  = read_inputs({folder, "/", name, ".in"});
      outputs_read = read_outputs({folder, "/", name, ".out"});
      if (!inputs_read || !outputs_read) begin
        failures = 2 - int'(inputs_read) - int'(outputs_read);
      end else begin
        fork
          drive();
          compare();
        join_any
      end
    end
    $display("failures %0d", failures);
    $finish(0);
  end

  // Drive the inputs
  task automatic drive();
    for (int i = 0; i < change_time.size(); i++) begin
      #(change_time[i] - $realtime);
      {rst_n, pd, up, dn} = 4'(change_value[i]);
    end
    forever #(PERIOD);
  endtask

  // Sample at each falling edge; a cycle without a line keeps the line before it
  task automatic compare();
    int cycle = expected[0];

    for (int line = 0; line < expected.size(); line += FIELDS) begin
      for (; cycle <= expected[line]; cycle++) begin
        #(PERIOD * (cycle + 1) - $realtime);
        check(cycle, (cycle == expected[line]) ? line : line - FIELDS);
      end
    end
  endtask

endmodule
