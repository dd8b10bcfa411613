* test case
