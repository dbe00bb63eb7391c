/* Generated code: do not edit. */
VL_DATA(,outputs_high,24,0)
VL_DATA(,outputs_middle,24,0)
VL_DATA(,outputs_low,24,0)
