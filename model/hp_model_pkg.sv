// Parameter file reader shared by the block models
`timescale 1ns/1fs

package hp_model_pkg;

  // Every parameter is required, so a file that lacks one stops the run at time 0.
  function automatic real param(input string name);
    string path;
    integer file;
    integer status;
    string key;
    real value;
    reg [8*256:1] line;
    bit found;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", path);

    found = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      if (status > 0 && $sscanf(line, "%s %f", key, value) == 2 && key.substr(0, 0) != "#"
          && key == name) begin
        found = 1;
        param = value;
      end
    end
    $fclose(file);
    if (!found)
      $fatal(1, "model: parameter %s missing from %s", name, path);
  endfunction

  function automatic real clamp(input real x, input real lo, input real hi);
    clamp = x < lo ? lo : (x > hi ? hi : x);
  endfunction

endpackage
