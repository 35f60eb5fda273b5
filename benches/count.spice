* 272 clocks after the first edge, CLK and DOUT kept for the ones count

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(dout)
tran 20n 529.9u
if time[length(time) - 1] < 529.8u
  echo "count: the transient stopped early"
  quit 1
end
linearize v(clk) v(dout)
wrdata dout.txt v(clk) v(dout)
.endc
