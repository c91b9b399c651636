# Read condition of the cut

The finished cut (its four reductions and the sense amplifiers' start state) was run at 1.8 V 85 C with a 5 ps clock transition and thaw's access deck in four read conditions. The first is the first cut's (port 0 reads word 0 of row 0 and port 1 word 254 of row 127, and the unselected rows alternate between 0 and 1). The second puts both ports on word 0 of row 0. The third keeps the first cut's rows but stores in every unselected cell the complement of the selected row's bit in its column. The last, both together, is the slowest legal read that thaw characterises. The output loads run from 1.72 to 27.6 fF, two bits each, as in the written tables.

Commands, at commit f3f5f93:

```
python3 -m thaw.comparison run --condition CONDITION --variant cut --temperature 85 --out build/conditions
python3 -m thaw.comparison conditions --condition first_sensed --condition shared_row --condition complement --condition slowest --variant cut --out build/conditions
```

| condition | instances | port | rise delay, ns | change against first_sensed | fall delay, ns | change against first_sensed | rise transition change |
|---|---|---|---|---|---|---|---|
| first_sensed | 3,918 | dout0 | 1.536 to 1.982 | +0.00 to +0.00 % | 1.506 to 1.888 | +0.00 to +0.00 % | +0.00 to +0.00 % |
| first_sensed | 3,918 | dout1 | 1.796 to 2.264 | +0.00 to +0.00 % | 1.416 to 1.790 | +0.00 to +0.00 % | +0.00 to +0.00 % |
| shared_row | 3,541 | dout0 | 1.643 to 2.105 | +6.21 to +6.96 % | 1.511 to 1.893 | +0.26 to +0.32 % | +5.77 to +11.17 % |
| shared_row | 3,541 | dout1 | 1.925 to 2.395 | +5.79 to +7.19 % | 1.421 to 1.796 | +0.29 to +0.34 % | +2.43 to +7.08 % |
| complement | 3,786 | dout0 | 1.536 to 1.982 | +0.00 to +0.00 % | 1.506 to 1.888 | -0.00 to -0.00 % | +0.00 to +0.01 % |
| complement | 3,786 | dout1 | 1.796 to 2.264 | +0.00 to +0.00 % | 1.416 to 1.790 | -0.00 to -0.00 % | +0.00 to +0.00 % |
| slowest | 3,409 | dout0 | 1.643 to 2.105 | +6.22 to +6.96 % | 1.511 to 1.893 | +0.26 to +0.32 % | +5.77 to +11.17 % |
| slowest | 3,409 | dout1 | 1.925 to 2.395 | +5.79 to +7.19 % | 1.421 to 1.795 | +0.29 to +0.34 % | +2.43 to +7.09 % |

Both ports on one row make every rising output 5.8 % to 7.2 % later and every rise transition 2.4 % to 11.2 % longer, and the falling outputs 0.26 % to 0.34 % later. The complement pattern moves no delay or transition by more than 0.01 %. The shared row takes the cut from 3,918 to 3,541 instances, and the complement pattern, under which the unselected cells of a column merge into one instance, to 3,409.
