// -----------------------------------------------------------------------------
// tx_params.sv      model parameters read from a corner file
// -----------------------------------------------------------------------------

package tx_params;

  string names[$];
  int    first[$];
  int    count[$];
  real   values[$];
  bit    loaded = 1'b0;
  string path   = "";

  // Kept at package level because Icarus crashes on a queue local to an
  // automatic function.
  string tokens[$];

  // Character codes, because Icarus reads "\r" as a plain r.
  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // Number grammar checked by hand, because the simulators' $sscanf disagree
  // on what they report for trailing text ("1.5x", "1.2.3" must stop the run).
  // Icarus takes no output arguments in functions, so the flag is a variable.
  bit parsed;

  function automatic bit is_digit(byte c);
    return c >= 8'd48 && c <= 8'd57;
  endfunction

  function automatic real to_real(string token);
    int  i;
    int  mantissa_digits;
    int  exponent_digits;
    parsed = 1'b0;
    i = 0;
    mantissa_digits = 0;
    exponent_digits = 0;

    if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
    while (i < token.len() && is_digit(token[i])) begin
      i++;
      mantissa_digits++;
    end
    if (i < token.len() && token[i] == ".") begin
      i++;
      while (i < token.len() && is_digit(token[i])) begin
        i++;
        mantissa_digits++;
      end
    end
    if (mantissa_digits == 0) return 0.0;

    if (i < token.len() && (token[i] == "e" || token[i] == "E")) begin
      i++;
      if (i < token.len() && (token[i] == "+" || token[i] == "-")) i++;
      while (i < token.len() && is_digit(token[i])) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0.0;
    end
    if (i != token.len()) return 0.0;

    parsed = 1'b1;
    return token.atoreal();
  endfunction

  function automatic int find(string name);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name) return i;
    return -1;
  endfunction

  // -- file reader -------------------------------------------------------------
  function automatic void load();
    int    fd;
    int    line_number;
    string line;
    string token;
    real   value;
    byte   c;

    if (loaded) return;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "tx_params: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tx_params: cannot open %s", path);

    line_number = 0;
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0) break;
      line_number++;

      // split into tokens up to a comment
      tokens.delete();
      token = "";
      for (int i = 0; i < line.len(); i++) begin
        c = line[i];
        if (c == "#") break;
        if (is_space(c)) begin
          if (token.len() > 0) tokens.push_back(token);
          token = "";
        end else begin
          token = {token, string'(c)};
        end
      end
      if (token.len() > 0) tokens.push_back(token);
      if (tokens.size() == 0) continue;

      if (tokens.size() < 2)
        $fatal(1, "tx_params: %s line %0d: name without value", path, line_number);
      if (find(tokens[0]) >= 0)
        $fatal(1, "tx_params: %s line %0d: %s given twice", path, line_number, tokens[0]);
      names.push_back(tokens[0]);
      first.push_back(values.size());
      count.push_back(tokens.size() - 1);
      for (int k = 1; k < tokens.size(); k++) begin
        value = to_real(tokens[k]);
        if (!parsed)
          $fatal(1, "tx_params: %s line %0d: '%s' is not a number", path, line_number,
                 tokens[k]);
        values.push_back(value);
      end
    end
    $fclose(fd);
    loaded = 1'b1;
  endfunction

  // -- lookup ------------------------------------------------------------------
  function automatic int size(string name);
    int index;
    load();
    index = find(name);
    if (index < 0) $fatal(1, "tx_params: %s has no parameter %s", path, name);
    return count[index];
  endfunction

  function automatic real get_at(string name, int index);
    int slot;
    load();
    slot = find(name);
    if (slot < 0) $fatal(1, "tx_params: %s has no parameter %s", path, name);
    if (index < 0 || index >= count[slot])
      $fatal(1, "tx_params: %s[%0d] out of range, %0d values", name, index, count[slot]);
    return values[first[slot] + index];
  endfunction

  function automatic real get(string name);
    return get_at(name, 0);
  endfunction

endpackage
