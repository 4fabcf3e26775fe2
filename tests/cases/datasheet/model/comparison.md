| figure | model | transistors |
|---|---|---|
| hcg_gain | 5.99 | 5.98 |
