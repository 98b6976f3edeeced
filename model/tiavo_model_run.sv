// ===========================================================================
// tiavo_model_run.sv: runs the model from a command script
// ===========================================================================
`timescale 1ns/1fs

module tiavo_model_run;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic        locked, cal_fail, ring_dead;
  real         vdd = 1.8, drift_mhz = 0.0, rj_ps = 0.0;

  tiavo_model u_model (.*);

  // 50 MHz reference, rising at 10 ns and every 20 ns after
  real ref_high_ns;

  initial begin
    if (!$value$plusargs("ref_high_ns=%f", ref_high_ns)) ref_high_ns = 10.0;
    #10;
    forever begin
      ref_clk = 1'b1;
      #(ref_high_ns);
      ref_clk = 1'b0;
      #(20.0 - ref_high_ns);
    end
  end

  // -------------------------------------------------------------------------
  // Per-cycle record
  // -------------------------------------------------------------------------
  integer log_fd;
  int     cycle = 0;

  always @(posedge ref_clk) begin
    #2;
    cycle++;
    $fdisplay(log_fd, "c %0d %.3f %.6f %.4f %0d %0d %0d %0d %0d %0d %0d",
              cycle, $realtime, u_model.phase_ref, u_model.offset_ref, u_model.pulse_ref,
              u_model.pointer, u_model.dac, u_model.band, locked, cal_fail, ring_dead);
  end

  // -------------------------------------------------------------------------
  // Script: one command a line, "DELAY_CYCLES COMMAND ARGS"
  // -------------------------------------------------------------------------
  task automatic wait_cycles(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic write_reg(input int addr, input int data);
    @(negedge ref_clk);
    reg_addr = 4'(addr);
    reg_wdata = 16'(data);
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  initial begin
    string  script, log_path;
    integer fd, n, delay, a, d, lim;
    reg [8*32-1:0] cmd;
    real    v;

    if (!$value$plusargs("script=%s", script) || !$value$plusargs("log=%s", log_path)) begin
      $display("MODEL ERROR: +script=FILE and +log=FILE are needed");
      $finish;
    end
    #1;
    if (!u_model.u_ring.params_ok) begin
      $display("MODEL ERROR: no usable +params=FILE");
      $finish;
    end
    // the corner's own supply, until a script's vdd command moves it
    vdd = u_model.u_ring.vdd_nom;
    fd = $fopen(script, "r");
    log_fd = $fopen(log_path, "w");
    if (fd == 0 || log_fd == 0) begin
      $display("MODEL ERROR: cannot open %s or %s", script, log_path);
      $finish;
    end

    while (!$feof(fd)) begin
      cmd = 0;
      n = $fscanf(fd, "%d %s", delay, cmd);
      if (n != 2) break;
      wait_cycles(delay);
      if (cmd == "rst") begin
        n = $fscanf(fd, "%d", a);
        @(negedge ref_clk) rst_n = (a != 0);
      end else if (cmd == "write") begin
        n = $fscanf(fd, "%d %d", a, d);
        write_reg(a, d);
      end else if (cmd == "read") begin
        n = $fscanf(fd, "%d", a);
        @(negedge ref_clk) reg_addr = 4'(a);
        #1 $fdisplay(log_fd, "read %0d %0d %0d", cycle, a, reg_rdata);
      end else if (cmd == "vdd") begin
        n = $fscanf(fd, "%f", v);
        vdd = v;
      end else if (cmd == "drift") begin
        n = $fscanf(fd, "%f", v);
        drift_mhz = v;
      end else if (cmd == "phase") begin
        n = $fscanf(fd, "%f", v);
        u_model.u_ring.shift(v);
      end else if (cmd == "rj") begin
        n = $fscanf(fd, "%f", v);
        rj_ps = v;
      end else if (cmd == "wait_locked") begin
        n = $fscanf(fd, "%d", lim);
        while (!locked && lim > 0) begin wait_cycles(1); lim--; end
        $fdisplay(log_fd, "locked %0d %0d", cycle, locked);
      end else if (cmd == "mark") begin
        n = $fscanf(fd, "%d", a);
        $fdisplay(log_fd, "mark %0d %0d", cycle, a);
      end else if (cmd == "end") begin
        break;
      end else begin
        $display("MODEL ERROR: unknown command %0s", cmd);
        $finish;
      end
    end
    $fdisplay(log_fd, "assert_failures %0d", u_model.fail_count);
    $fdisplay(log_fd, "end %0d", cycle);
    $fclose(log_fd);
    $finish;
  end

endmodule
