* Hawtrak sequencer preset to its running state
* A deck that starts from an operating point at full supply presets the count to
* four, so the macro runs from t = 0 as it did before it had a sequencer. The
* nodesets steer a plain op to the same state.
.nodeset v(xdut.xsequencer.xcount1.master)=0 v(xdut.xsequencer.xcount1.slave)={vdd}
+ v(xdut.xsequencer.xcount2.master)=0 v(xdut.xsequencer.xcount2.slave)={vdd}
+ v(xdut.xsequencer.xcount3.master)={vdd} v(xdut.xsequencer.xcount3.slave)=0
.ic v(xdut.xsequencer.xcount1.master)=0 v(xdut.xsequencer.xcount1.slave)={vdd}
+ v(xdut.xsequencer.xcount2.master)=0 v(xdut.xsequencer.xcount2.slave)={vdd}
+ v(xdut.xsequencer.xcount3.master)={vdd} v(xdut.xsequencer.xcount3.slave)=0
