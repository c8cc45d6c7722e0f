* Receive lane
.subckt lane pad_p pad_n vdda vssa vddc vssc iref
+ main0 main1 main2 main3 main4 post0 post1 post2 post3 post4
+ band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ thr0 thr1 thr2 thr3 thr4 thr5
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 err0 err1 clk250 clk125

* front end
xterm pad_p pad_n vcm vdda vssa rx_term
xbuf pad_p pad_n x0p x0n ibuf vdda vssa rx_buffer

* equaliser
xffe x0p x0n y0p y0n iffe iload iff iffn main0 main1 main2 main3 main4 post0 post1 post2 post3 post4
+ band0 band1 band2 band3 vdda vssa ffe_core

* ring supply and bias
xfilter vddc vddr vssc supply_filter
xbias iref band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ vbn vbp iffe ibuf iload iff iffn vddr vssc ring_bias
xring vbn vbp band0 band1 band2 band3 p0 p1 p2 p3 p4 p5 p6 p7 vddr vssc ring

* phase buffers
xck0 p0 p4 clk0 vddc vssc clock_buffer
xck1 p1 p5 clk1 vddc vssc clock_buffer
xck2 p2 p6 clk2 vddc vssc clock_buffer
xck3 p3 p7 clk3 vddc vssc clock_buffer
xck4 p4 p0 clk4 vddc vssc clock_buffer
xck5 p5 p1 clk5 vddc vssc clock_buffer
xck6 p6 p2 clk6 vddc vssc clock_buffer
xck7 p7 p3 clk7 vddc vssc clock_buffer

* data samplers
xsd0 y0p y0n clk0 sq0 sqb0 vddc vssc sampler
xsd1 y0p y0n clk2 sq1 sqb1 vddc vssc sampler
xsd2 y0p y0n clk4 sq2 sqb2 vddc vssc sampler
xsd3 y0p y0n clk6 sq3 sqb3 vddc vssc sampler

* edge samplers
xse0 y0p y0n clk1 sq4 sqb4 vddc vssc sampler
xse1 y0p y0n clk3 sq5 sqb5 vddc vssc sampler
xse2 y0p y0n clk5 sq6 sqb6 vddc vssc sampler
xse3 y0p y0n clk7 sq7 sqb7 vddc vssc sampler

* error sampler and threshold
xdac thr0 thr1 thr2 thr3 thr4 thr5 thrp thrn vddc vssc threshold_dac
xserr y0p y0n thrp thrn clk0 sq8 sqb8 vddc vssc error_sampler

* divider and demux
xdiv clk0 clk250 clk125 vddc vssc divider
xdmx sq0 sq1 sq2 sq3 sq4 sq5 sq6 sq7 sq8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk250
+ data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 err0 err1 vddc vssc demux
.ends lane
