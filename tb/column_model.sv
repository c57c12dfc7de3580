// Column and comparator model

`timescale 1ns/1ps

module column_model (
    input  logic [15:0] RWL_EN,
    input  logic [15:0] WWL_EN,
    input  logic        WRITE,
    input  logic        PRE_N,
    input  logic        WEN,
    input  logic        WDATA,
    input  logic        SAMPLE,
    input  logic        CMP_CLK,
    input  logic [3:0]  DACP,
    input  logic [3:0]  DACN,
    input  logic        DOFS,
    output logic        CMPP,
    output logic        CMPN
);

    // Stored weights (+1, -1, or 0 before the first write)
    int weight [16];

    // Bitline difference and the held top-plate difference, in quarter LSB
    // The offset plate is a quarter unit and the bit-3 groups are 7.5 units on TOPP and 8.5 on TOPN.
    int  line_diff;
    int  held_diff;
    bit  evaluating;
    bit  evaluated;

    int  hazards;

    initial begin
        foreach (weight[i]) weight[i] = 0;
        line_diff  = 0;
        held_diff  = 0;
        evaluating = 0;
        evaluated  = 0;
        hazards    = 0;
        CMPP       = 1'bx;
        CMPN       = 1'bx;
    end

    task automatic hazard(input string what);
        hazards++;
        if (hazards <= 10)
            $display("column_model: hazard at %0.3f ns: %s", $realtime, what);
    endtask

    function automatic int row_sum(input logic [15:0] rows);
        int sum = 0;
        for (int i = 0; i < 16; i++)
            if (rows[i] === 1'b1)
                sum += weight[i];
        return sum;
    endfunction

    // Store a weight while the write path is on
    always @(WWL_EN or WEN or WDATA or WRITE) begin
        if (WRITE === 1'b1 && WEN === 1'b1)
            for (int i = 0; i < 16; i++)
                if (WWL_EN[i] === 1'b1)
                    weight[i] = (WDATA === 1'b1) ? 1 : -1;
    end

    // Evaluate the bitlines
    always @(PRE_N) begin
        if (PRE_N === 1'b1) begin
            evaluating = 1;
            evaluated  = 0;
            line_diff  = 4 * row_sum(RWL_EN);
        end else begin
            evaluating = 0;
            evaluated  = 0;
            line_diff  = 0;
        end
    end

    always @(RWL_EN) begin
        if (evaluating && !evaluated) begin
            if (RWL_EN == '0)
                evaluated = 1;
            else
                hazard("wordlines changed during evaluation");
        end
    end

    // Hold the top plates when SAMPLE opens
    always @(negedge SAMPLE)
        held_diff = line_diff;

    // Decide on the rising comparator clock, and hold while it is low
    always @(posedge CMP_CLK) begin
        int residue;
        if (SAMPLE !== 1'b0)
            hazard("comparator clocked while SAMPLE is closed");
        residue = held_diff + (DOFS ? 1 : 0)
                - (30 * DACP[3] + 16 * DACP[2] + 8 * DACP[1] + 4 * DACP[0])
                + (34 * DACN[3] + 16 * DACN[2] + 8 * DACN[1] + 4 * DACN[0]);
        #1;
        if (^{DACP, DACN, DOFS} === 1'bx || residue == 0) begin
            CMPP = 1'bx;
            CMPN = 1'bx;
        end else begin
            CMPP = residue > 0;
            CMPN = residue < 0;
        end
    end

    // Physical rules of the column
    always @(RWL_EN or WWL_EN or WRITE or PRE_N or WEN or SAMPLE) begin
        #0.01;
        if (RWL_EN != '0 && SAMPLE === 1'b0)
            hazard("compute wordline high while SAMPLE is open");
        if (RWL_EN != '0 && WWL_EN != '0)
            hazard("compute and write wordlines together");
        if (WWL_EN != '0 && !$onehot(WWL_EN))
            hazard("more than one write wordline");
        if (WWL_EN != '0 && WRITE !== 1'b1)
            hazard("write wordline without the write rail");
        if (WEN === 1'b1 && SAMPLE !== 1'b0)
            hazard("write driver on with SAMPLE closed");
        if (WEN === 1'b1 && PRE_N !== 1'b1)
            hazard("write driver against precharge");
    end

    always @(DACP or DACN) begin
        if (CMP_CLK === 1'b1)
            hazard("DAC switched while the comparator evaluates");
    end

endmodule
