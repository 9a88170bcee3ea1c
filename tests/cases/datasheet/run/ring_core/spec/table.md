| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fastest band, ring core with eight buffers, slow corner | at least 840 | 830.25 | MHz | ss | 830.25 | 830.25 | missed |
