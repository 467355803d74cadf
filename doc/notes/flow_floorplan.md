# Sequencer through the stock flow

The first floorplan, a core of 49 um a side, stopped the flow at the power grid with PDN-0185 (insufficient width for the TopMetal1 stripes), since the platform's stripes need a core about 54 um wide. The core is now 60 by 60.5 um with its corners on the 0.48 um site and the 3.78 um row, inside a die of 100 by 104 um that leaves the platform's ring its 20 um. The 85 cells fill 39% of it.

The SDC first named its period after the clock. The platform hands abc the period only from a variable named clk_period, so synthesis ran with a delay target of zero until the SDC used that name.

Without exceptions on en, rst_n and fc_cycles, the flow added 55 hold buffers on the inputs. en and rst_n now keep a one-period bound without a hold check, and fc_cycles is a false path, each with its reason in flow/wake_seq.sdc.

The platform's tracks miss the cells' grid. Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, which flow/run.py hands the flow, cut global routing from 14 to 5 s and detailed routing from 16 to 6 s. The layer adjustment alone changed nothing.
