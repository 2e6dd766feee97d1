# CSA charge into the shaper input: 15 % spread over 0.25 to 4 fC

The csa bench now integrates the current into iz for 2 us after each charge, less the rest current. At tt the first cut delivers 16.8, 18.2, 18.8 and 19.6 times the input charge at 0.25, 1, 2 and 4 fC, a spread of 15 % against a few tenths of a percent needed. Over 20 us the 4 fC charge reaches 19.6.

The input stays within 10 uV of vcm for the small charges, so the loss is not finite gain. The 0.25 fC step of 39.2 mV/fC gives 25.5 fF of feedback, while the fast share of 16.8 says that the Cz copies carry 20 x 21.5 fF. About 4 fF of feedback capacitance is therefore not copied into Cz (the cmim value at this size and the input-to-output parasitics have not yet been separated). Charge on that capacitance reaches iz only through Mz, at the reset rate, so the shortfall at 2 us follows the amplitude-dependent decay of the adaptive reset: small charges decay slowly and lose most, while 4 fC returns to baseline within 1 us and loses least. The same mechanism explains most of the 11 % rise of the step per fC from 1 to 4 fC.

The fix is to make the feedback capacitance and each Cz unit the same structure, including the parasitics (the clamp XMk and the wiring between in and out need a matching copy between out and iz, or Cf must be sized from the measured total). This is still open. The same figures at ss_cold and ff_hot are 14 % and 27 %.

In the present cut the csa bench integrates the charge into iz over 0.7 us (near the shaper peak) and over 5 us. At tt the 0.7 us ratios are 18.2, 18.4, 18.7 and 18.9 for 0.25, 1, 2 and 4 fC, which is 4 % from end to end but 0.29 % of full scale from a straight line with a small negative intercept. The output step is 36.6 mV/fC at 1 fC and 36.8 mV/fC at 4 fC. The remaining loss is charge held on the input node while the output is displaced, and it is largest for small charges because their reset is slowest.
