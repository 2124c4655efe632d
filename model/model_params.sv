// Model parameters

`timescale 1ps/1fs

module model_params;

  localparam int KEYS     = 38;
  localparam int REQUIRED = 35;

  real d1_ps;
  real line_entry_ps;
  real coarse_step_ps;
  real coarse_forward_ps;
  real fine_step_ps [8];
  real fine_zero_ps [8];
  real fine_high_ps [8];
  real d2_ps;
  real replica_ps;
  real sref_ps;
  real tap_ps;
  real detector_offset_ps;
  real meas_element_ps;
  real meas_offset_ps;
  string corner = "";
  bit  loaded = 1'b0;

  real value [KEYS];
  bit  seen [KEYS];

  // Name the slots, the delays first and the informational keys last
  function automatic string key_name(input int index);
    if (index >= 4 && index < 12)
      return $sformatf("fine_step_ps_t%0d", index - 4);
    if (index >= 12 && index < 20)
      return $sformatf("fine_zero_ps_t%0d", index - 12);
    if (index >= 20 && index < 28)
      return $sformatf("fine_high_ps_t%0d", index - 20);
    case (index)
      0:       return "d1_ps";
      1:       return "line_entry_ps";
      2:       return "coarse_step_ps";
      3:       return "coarse_forward_ps";
      28:      return "d2_ps";
      29:      return "replica_ps";
      30:      return "sref_ps";
      31:      return "tap_ps";
      32:      return "detector_offset_ps";
      33:      return "meas_element_ps";
      34:      return "meas_offset_ps";
      35:      return "vdd_v";
      36:      return "temp_c";
      37:      return "wire";
      default: return "";
    endcase
  endfunction

  function automatic int key_index(input string name);
    for (int i = 0; i < KEYS; i++)
      if (name == key_name(i))
        return i;
    return -1;
  endfunction

  // Compare with character codes, since Icarus reads the escape \r as a plain r
  function automatic bit blank(input byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd13 || c == 8'd10;
  endfunction

  // Cut text to the characters from first to last
  // Icarus crashes on a cast of text[i] straight to a string, so copy each byte first.
  function automatic string slice(input string text, input int first, input int last);
    string result;
    byte   c;
    result = "";
    for (int i = first; i <= last; i++) begin
      c      = text[i];
      result = {result, string'(c)};
    end
    return result;
  endfunction

  function automatic string trimmed(input string text);
    int first;
    int last;
    first = 0;
    last  = text.len() - 1;
    while (first <= last && blank(text[first]))
      first++;
    while (last >= first && blank(text[last]))
      last--;
    return slice(text, first, last);
  endfunction

  // Accept a decimal number with an optional sign, fraction and exponent
  function automatic bit numeric(input string text);
    int  i;
    int  digits;
    i      = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-"))
      i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-"))
        i++;
      digits = 0;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        i++;
        digits++;
      end
      if (digits == 0)
        return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit word(input string text);
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (blank(text[i]) || text[i] == "=")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic fail(input string path, input int line_number, input string message);
    $fatal(1, "model_params: %s line %0d: %s", path, line_number, message);
  endtask

  // Read name = value lines, every key once
  task automatic load(input string path);
    int    fd;
    int    line_number;
    int    cut;
    int    index;
    string line;
    string name;
    string text;
    bit    corner_seen;

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_params: can't open %s", path);
    for (int i = 0; i < KEYS; i++)
      seen[i] = 1'b0;
    corner_seen = 1'b0;
    line_number = 0;

    while ($fgets(line, fd) != 0) begin
      line_number++;

      // Drop the comment and blank lines
      cut = -1;
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "#")
          cut = i;
      if (cut >= 0)
        line = slice(line, 0, cut - 1);
      line = trimmed(line);
      if (line.len() == 0)
        continue;

      // Split at the equals sign
      cut = -1;
      for (int i = line.len() - 1; i >= 0; i--)
        if (line[i] == "=")
          cut = i;
      if (cut <= 0)
        fail(path, line_number, "not a name = value line");
      name = trimmed(slice(line, 0, cut - 1));
      text = trimmed(slice(line, cut + 1, line.len() - 1));

      // Keep the corner name as a word
      if (name == "corner") begin
        if (corner_seen)
          fail(path, line_number, "corner given twice");
        if (!word(text))
          fail(path, line_number, "corner is not a word");
        corner_seen = 1'b1;
        corner      = text;
        continue;
      end

      index = key_index(name);
      if (index < 0)
        fail(path, line_number, {"unknown key ", name});
      if (!numeric(text))
        fail(path, line_number, {name, " is not a number"});
      if (seen[index])
        fail(path, line_number, {name, " given twice"});
      void'($sscanf(text, "%f", value[index]));
      seen[index] = 1'b1;
    end
    $fclose(fd);

    // Check that every delay is there
    for (int i = 0; i < REQUIRED; i++)
      if (!seen[i])
        fail(path, line_number, {"missing ", key_name(i)});

    d1_ps              = value[0];
    line_entry_ps      = value[1];
    coarse_step_ps     = value[2];
    coarse_forward_ps  = value[3];
    for (int t = 0; t < 8; t++) begin
      fine_step_ps[t] = value[4 + t];
      fine_zero_ps[t] = value[12 + t];
      fine_high_ps[t] = value[20 + t];
    end
    d2_ps              = value[28];
    replica_ps         = value[29];
    sref_ps            = value[30];
    tap_ps             = value[31];
    detector_offset_ps = value[32];
    meas_element_ps    = value[33];
    meas_offset_ps     = value[34];
    check(path);
    loaded = 1'b1;
    if (!corner_seen)
      corner = "unnamed";
    $display("model_params: %s loaded, corner %s", path, corner);
  endtask

  // Refuse values that the line or the delays can't take
  task automatic check(input string path);
    if (coarse_step_ps <= 0.0 || meas_element_ps <= 0.0)
      $fatal(1, "model_params: %s: coarse_step_ps and meas_element_ps must be positive", path);
    if (coarse_forward_ps <= 0.0 || coarse_forward_ps >= coarse_step_ps)
      $fatal(1, "model_params: %s: coarse_forward_ps must lie between 0 and coarse_step_ps", path);
    if (d1_ps < 0.0 || d2_ps < 0.0 || replica_ps < 0.0 || sref_ps < 0.0 || tap_ps < 0.0)
      $fatal(1, "model_params: %s: a block delay is negative", path);
    if (fine_zero_ps[4] > 1.0e-6 || fine_zero_ps[4] < -1.0e-6)
      $fatal(1, "model_params: %s: fine_zero_ps_t4 is not zero", path);
    for (int t = 0; t < 8; t++) begin
      if (fine_step_ps[t] <= 0.0)
        $fatal(1, "model_params: %s: fine_step_ps_t%0d is not positive", path, t);
      if (fine_high_ps[t] <= 0.0)
        $fatal(1, "model_params: %s: fine_high_ps_t%0d is not positive", path, t);
      if (line_entry_ps - 2.0 * coarse_step_ps + fine_zero_ps[t] < 0.0)
        $fatal(1, "model_params: %s: the fine line's delay at code 0 and trim %0d is negative",
               path, t);
    end
  endtask

endmodule
