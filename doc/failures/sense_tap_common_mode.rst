IF common mode held at the wrong point of the trunk
===================================================

With the sense resistors moved next to the axis above the OTA, the static IF common-mode error of the core's rc extraction rose from 1.76 to 4.53 mV at tt (4.33 and 4.93 mV at ss_cold and ff_hot, `signoff sim signoff/niara_core.toml core` on the working tree after commit 22b0421). The row allows 10 mV.

Cause
  Each IF trunk carries its side's DC current from the loads at the top down to the quad. The sense lines now leave the trunks above the quad, so SENSE sits one stretch of loaded trunk above the quad's drains, about 2.7 mV higher at 1.75 mA. The IF ports stood at the foot of the trunks, below the quad, where no current flows, and read the quad's level.

Fix
  Each IF port sits where its sense line leaves the trunk, the point whose common mode the CMFB loop holds, and the IF buffer connects there. The error reads 1.44 mV at tt. The IF capacitors hang at the foot of the trunks, 3.7 to 6.6 ohm from the ports (doc/signal_nets.rst).
