* sub/inner
