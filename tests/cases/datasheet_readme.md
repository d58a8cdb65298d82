# WRAP

WRAP is a test design for the README block.

## 1. Block diagram

```
ref -> pfd
```

## 2. Results

<!-- results: written by design/datasheet.py from a sign-off run; run it again in place of editing -->
old results
<!-- end of results -->

Text after the block stays as it is.
