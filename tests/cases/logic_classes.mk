# Test input for tests/test_logic_glue.py: a Verilator classes makefile, shortened.
VM_C11 = 1
VM_TIMING = 1
VM_CLASSES_FAST += \
  Vtb_logic \
  Vtb_logic___024root__0 \
  Vtb_logic__main \

VM_CLASSES_SLOW += \
  Vtb_logic__ConstPool__0__Slow \
  Vtb_logic___024root__Slow \

VM_SUPPORT_FAST += \

VM_SUPPORT_SLOW += \
  Vtb_logic__Syms__Slow \

VM_GLOBAL_FAST += \
  verilated \
  verilated_timing \
  verilated_threads \

VM_GLOBAL_SLOW += \

