// ------------------------------------------------------------------------------
// model_config.sv   parameter lookup for the modulator model
// ------------------------------------------------------------------------------
package model_config;

  localparam real PI = 3.141592653589793;

  string file_path;
  string file_value [string];
  bit    file_used  [string];
  bit    loaded;

  // ============================================================================
  // Parameter file
  // ============================================================================

  // Lines are "name value" or Tcl "set name value", and # starts a comment.
  function automatic void load();
    string line, first, second, third, extra;
    int    fd;

    if (loaded) return;
    loaded = 1;
    if (!$value$plusargs("params=%s", file_path)) return;

    fd = $fopen(file_path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", file_path);

    // The count that $sscanf returns is -1 on a short line, so the words are checked instead
    while ($fgets(line, fd) > 0) begin
      first  = "";
      second = "";
      third  = "";
      extra  = "";
      void'($sscanf(line, "%s %s %s %s", first, second, third, extra));
      if (first == "" || first.substr(0, 0) == "#") continue;

      if (first == "set" && third != "" && extra == "")
        file_value[second] = third;
      else if (first != "set" && second != "" && third == "")
        file_value[first] = second;
      else
        $fatal(1, "model: garbled line in %s: %s", file_path, line);
    end
    $fclose(fd);
  endfunction

  // A name in the file that nothing read is a typo, and would otherwise
  // leave that parameter at its default without a word.
  function automatic void check_used();
    foreach (file_value[name])
      if (!file_used.exists(name))
        $fatal(1, "model: unknown parameter %s in %s", name, file_path);
  endfunction

  // ============================================================================
  // Lookup, plusargs ahead of the file
  // ============================================================================

  function automatic string text(string name, string fallback);
    string value;

    load();
    if ($value$plusargs({name, "=%s"}, value)) begin
      if (file_value.exists(name)) file_used[name] = 1;
      return value;
    end
    if (file_value.exists(name)) begin
      file_used[name] = 1;
      return file_value[name];
    end
    return fallback;
  endfunction

  function automatic real number(string name, real fallback);
    string value, rest;
    real   result;
    int    count;

    value = text(name, "");
    if (value == "") return fallback;
    // The count is -1, not 1, when the number ends the text
    rest  = "";
    count = $sscanf(value, "%g%s", result, rest);
    if (count == 0 || rest != "")
      $fatal(1, "model: %s = %s is not a number", name, value);
    return result;
  endfunction

  // A parameter file may hold both modes' figures of a corner, as
  // quiet_NAME and fast_NAME. Both are read, so that neither counts as
  // unknown, and the mode's own figure goes ahead of a plain NAME.
  function automatic real modal(string mode, string name, real fallback);
    real quiet, fast;

    quiet = number({"quiet_", name}, -1.0e300);
    fast  = number({"fast_", name}, -1.0e300);
    if (mode == "quiet" && quiet > -1.0e300) return quiet;
    if (mode == "fast" && fast > -1.0e300)   return fast;
    return number(name, fallback);
  endfunction

  // ============================================================================
  // Modes
  // ============================================================================

  function automatic real sample_rate(string mode);
    if (mode == "quiet") return 1.28e6;
    if (mode == "fast")  return 5.12e6;
    $fatal(1, "model: mode must be quiet or fast, not %s", mode);
    return 0.0;
  endfunction

  function automatic real oversampling(string mode);
    return (mode == "fast") ? 64.0 : 128.0;
  endfunction

  function automatic real resonator(string mode);
    return (mode == "fast") ? 0.002 : 0.0005;
  endfunction

endpackage
