// Real-number model of one Fenmark column slice, with its reference cell and MIM loads.
module column_model #(parameter string PARAMS = "model_params.txt") (
  input  logic       clk,
  input  logic       ce, we, ref_row, tm,  // macro CE, WE, REF, TM
  input  logic [3:0] addr,
  input  logic       din,
  output logic       dout
);

  localparam int SUBSTEPS = 16;  // sub-steps of one pulse

  // PARAMETERS
  real vdd, cbl, ct, tpw, vflip, vh;
  real iref_volts [$];
  real iref_amps [$];

  // STATE
  real  bl, blb;          // bitline levels (V)
  logic \cell [0:15];   // "cell" is a reserved word, so the name is escaped
  logic reference;
  real  trip [0:15];      // write trip of each cell (V)

  task automatic plant_weak(input int row);
    trip[row] = vflip;
  endtask

  // PARAMETER FILE
  task automatic parse_real(input string text, output real value, output bit ok);
    string rest;
    int fields;
    rest = "";
    fields = $sscanf(text, "%f%s", value, rest);
    ok = fields == 1 && rest == "";
  endtask

  task automatic read_params(input string path);
    int fd, fields, hash;
    bit finished;
    logic [8*256:1] buffer;
    string line, name, first, second, extra;
    real value, volts, amps;
    bit ok_first, ok_second;
    bit seen_vdd, seen_cbl, seen_ct, seen_tpw, seen_vflip, seen_vh;

    {seen_vdd, seen_cbl, seen_ct, seen_tpw, seen_vflip, seen_vh} = '0;  // Icarus 12 starts them at x
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "column_model: cannot open %s", path);
    // A line is read into a vector and then copied, since Icarus 12 has no $fgets into a string.
    finished = 0;
    while (!finished) begin
      buffer = '0;
      if ($fgets(buffer, fd) == 0) finished = 1;
      line = buffer;
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash >= 0) line = line.substr(0, hash - 1);
      name = "";
      first = "";
      second = "";
      extra = "";
      fields = finished ? 0 : $sscanf(line, "%s %s %s %s", name, first, second, extra);

      if (fields > 0 && name == "iref") begin
        parse_real(first, volts, ok_first);
        parse_real(second, amps, ok_second);
        if (fields != 3 || !ok_first || !ok_second)
          $fatal(1, "column_model: %s: cannot parse '%s'", path, line);
        if (iref_volts.size() > 0 && volts <= iref_volts[$])
          $fatal(1, "column_model: %s: iref points do not rise at %g V", path, volts);
        iref_volts.push_back(volts);
        iref_amps.push_back(amps);
      end else if (fields > 0 && name != "") begin
        parse_real(first, value, ok_first);
        if (fields != 2 || !ok_first)
          $fatal(1, "column_model: %s: cannot parse '%s'", path, line);
        if (name == "vdd")        begin vdd = value;   seen_vdd = 1;   end
        else if (name == "cbl")   begin cbl = value;   seen_cbl = 1;   end
        else if (name == "ct")    begin ct = value;    seen_ct = 1;    end
        else if (name == "tpw")   begin tpw = value;   seen_tpw = 1;   end
        else if (name == "vflip") begin vflip = value; seen_vflip = 1; end
        else if (name == "vh")    begin vh = value;    seen_vh = 1;    end
        else $fatal(1, "column_model: %s: unknown name %s", path, name);
      end
    end
    $fclose(fd);

    if (!seen_vdd)   $fatal(1, "column_model: %s: no vdd", path);
    if (!seen_cbl)   $fatal(1, "column_model: %s: no cbl", path);
    if (!seen_ct)    $fatal(1, "column_model: %s: no ct", path);
    if (!seen_tpw)   $fatal(1, "column_model: %s: no tpw", path);
    if (!seen_vflip) $fatal(1, "column_model: %s: no vflip", path);
    if (!seen_vh)    $fatal(1, "column_model: %s: no vh", path);
    if (iref_volts.size() < 10)
      $fatal(1, "column_model: %s: %0d iref points, at least 10 needed", path, iref_volts.size());
    if (iref_volts[0] > 0.0 || iref_volts[$] < vdd)
      $fatal(1, "column_model: %s: the iref table must span 0 to vdd", path);
  endtask

  // REFERENCE CURRENT
  // Linear between the table's points, held at its end points outside them.
  function automatic real iref(input real volts);
    int last;
    real share;
    last = iref_volts.size() - 1;
    if (volts <= iref_volts[0]) return iref_amps[0];
    if (volts >= iref_volts[last]) return iref_amps[last];
    for (int i = 1; i <= last; i++)
      if (volts <= iref_volts[i]) begin
        share = (volts - iref_volts[i-1]) / (iref_volts[i] - iref_volts[i-1]);
        return iref_amps[i-1] + share * (iref_amps[i] - iref_amps[i-1]);
      end
    return iref_amps[last];
  endfunction

  // STEP LAW
  // dV/dt = -Iref(V)/(CBL + CT) over tpw, midpoint rule in equal sub-steps.
  function automatic real pulse_step(input real start);
    real volts, dt, half;
    volts = start;
    dt = tpw / SUBSTEPS;
    for (int i = 0; i < SUBSTEPS; i++) begin
      half = volts - 0.5 * dt * iref(volts) / (cbl + ct);
      volts = volts - dt * iref(half) / (cbl + ct);
    end
    return volts;
  endfunction

  initial begin
    read_params(PARAMS);
    bl = vdd;
    blb = vdd;
    reference = 1'b0;
    dout = 1'b0;
    for (int row = 0; row < 16; row++) begin
      \cell [row] = 1'b0;
      trip[row] = vh;
    end
  end

  // CYCLES
  // Any cycle outside the operation table, or with an unknown control, is idle.
  always @(posedge clk) begin
    case ({ce, we, ref_row, tm})
      4'b1100: begin  // write
        \cell [addr] = din;
        bl = vdd;
        blb = vdd;
      end
      4'b1110: begin  // reference write
        reference = din;
        bl = vdd;
        blb = vdd;
      end
      4'b1000: begin  // read
        dout <= \cell [addr];
        bl = vdd;
        blb = vdd;
      end
      // The macro's no-op opens no word line, senses nothing and holds off precharge only
      // until its self-timed window ends, so DOUT holds and the bitlines end precharged.
      4'b1010: begin  // no-op
        bl = vdd;
        blb = vdd;
      end
      4'b1011: begin  // pulse
        if (reference) blb = pulse_step(blb);
        else           bl = pulse_step(bl);
      end
      4'b1001: begin  // stress
        if (\cell [addr] === 1'b1 && bl < trip[addr])       \cell [addr] = 1'b0;
        else if (\cell [addr] === 1'b0 && blb < trip[addr]) \cell [addr] = 1'b1;
      end
      default: begin  // idle
        bl = vdd;
        blb = vdd;
      end
    endcase
  end

endmodule
