/* Generated code: do not edit. */
VL_DATA(16,inputs,11,0)
