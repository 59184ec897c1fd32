// small is a keyword of Verilog-2005, so the module's name is escaped
module \small (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       select,
    input  wire       enable,
    output wire [3:0] sum,
    output wire       carry,
    output wire       parity,
    output wire       chosen,
    output wire       delayed,
    output wire       flag
);

    wire [3:0] half_sum;
    wire [3:0] half_carry;
    wire [4:0] carries;
    wire [2:0] chain;
    wire       both;
    wire       either;

    assign half_sum = a ^ b;
    assign half_carry = a & b;
    assign carries[0] = enable;
    assign carries[1] = half_carry[0] | (half_sum[0] & carries[0]);
    assign carries[2] = half_carry[1] | (half_sum[1] & carries[1]);
    assign carries[3] = half_carry[2] | (half_sum[2] & carries[2]);
    assign carries[4] = half_carry[3] | (half_sum[3] & carries[3]);
    assign sum = half_sum ^ carries[3:0];
    assign carry = carries[4];
    assign parity = ^{a, b};
    assign chosen = select ? a[3] & b[3] : a[0] | b[0];
    assign chain[0] = ~select;
    assign chain[1] = ~chain[0];
    assign chain[2] = ~chain[1];
    assign delayed = chain[2];
    assign both = ~(a[1] & b[2]);
    assign either = ~(a[2] | b[1]);
    assign flag = ~(both & either) | ~(enable | select);

endmodule
