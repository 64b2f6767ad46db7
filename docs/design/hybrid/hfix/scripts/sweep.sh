#!/bin/bash
# corner sweep of a study cell through the kit (all five amplitudes per corner)
cd "$(dirname "$0")/../../../../.." && export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
for cell in "$@"; do
  n=$(basename $cell .spice)
  .venv/bin/python -m aver_rect run --block hybrid --corners tt/typ --temps 27 --cell $cell -j 4 --run-dir build/study/kit_${n}_27 > build/study/kit_${n}_27.log 2>&1
  .venv/bin/python -m aver_rect run --block hybrid --corners ss/wcs/wcs,ff/wcs/bcs,sf/typ,fs/typ --temps -40 --cell $cell -j 4 --run-dir build/study/kit_${n}_m40 > build/study/kit_${n}_m40.log 2>&1
  .venv/bin/python -m aver_rect run --block hybrid --corners ss/bcs/wcs,sf/typ,fs/typ --temps 125 --cell $cell -j 4 --run-dir build/study/kit_${n}_125 > build/study/kit_${n}_125.log 2>&1
done
